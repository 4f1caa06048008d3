Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Every figure here is
from a schematic simulation (ngspice with the kit's models), and each entry names the run: early
exploration decks with ideal bias sources, which were not kept; the bias block's first-cut block
bench, which was not kept; or the project's own benches through ``signoff sim`` at a named corner.

M2 flicker noise at 0.1 GHz
---------------------------

The first CS device was nfet_01v8 at L = 0.15 um, 48 um wide, in an exploration deck with ideal
bias sources at tt. The
high-gain NF at 0.1 GHz came out 7.7 dB against 5.5 dB at tt, and M2's flicker term was 58 % of
the output noise there (32 % even at 0.5 GHz). M2's noise is not cancelled, so its 1/f corner sets
the low band edge. A longer channel (L = 0.5 um) cut the flicker share to 14 % but added 1 pF of
gate capacitance and spoiled S11 at 1 GHz. M2 is now nfet_01v8_lvt, whose flicker term does not
show among the top contributors at 0.1 GHz. At L = 0.15 um the NF at 0.1 GHz fell to 5.1 dB with
the same ideal bias; the sizing later chose L = 0.18 um for M1 and M2.

Range step too small with RB near RA
------------------------------------

With RB = 0.8 RA in both paths the step came out 4.6 dB at tt (exploration deck, ideal bias). In low gain both drains rise, M2's
current follows its VDS up, and A2 falls less than the load. RB is now about 0.5 RA in the CG path
and 0.6 RA in the CS path, where the CS value was iterated separately: with one ratio for both
paths the low-gain path mismatch was -0.8 dB, and with separate values it is within 0.05 dB at tt
(ideal bias stand-ins).

Follower noise in low gain
--------------------------

With the follower sinks biased near 0.35 mA, the followers gave 45 % of the low-gain output noise
and the low-gain NF was 7.7 dB at tt (noise bench with ideal bias stand-ins). In low gain the path gain is halved, so the followers count
four times as much. The followers are nfet_01v8_lvt at 1.6 mA each (61 fingers of 2.5 um,
L = 0.18 um, from the sizing). Each now gives about 12 % of F - 1 in low gain at tt (noise
bench through ``signoff sim``). The lvt flavour also sits about 0.15 V lower in VGS, which
keeps the sinks out of triode at ff_hot_lowvdd.

CG gate reference needed an amplifier
-------------------------------------

The first bias block (block bench, all five corners) drove the CG gate (g1) with an OTA, because a 320 pF decoupling capacitor
could not be charged in time through the replica's 12 kohm, and the M1 copy had only 0.15 V of
PMOS headroom at 1.62 V. That made a feedback amplifier the plan did not have. The g1 decoupling
needs only 5 pF: noise on g1 acts on M1 alone and cancels with M1's own noise, and at 100 MHz the
5 pF (320 ohm) is small against Cgs1. M1 and its copy are now nfet_01v8_lvt, which lowers g1 by
about 0.15 V, and the copy is diode-connected on a res_high_po resistor fed from a PMOS mirror, as
the plan's second review asked. There is no amplifier in the IP.

Bias block first cut
--------------------

The first cut of lna_bias met its own block bench only after these changes, each found on a
scratch bench with stand-ins for the core:

- The M2 copy's drain was set at VGS plus a resistor drop, which does not follow vdd. At 1.62 V
  its PMOS mirror sat near triode and vbcs settled slowly. A common-gate PMOS now holds the
  copy's drain at vdd less a drop scaled from RLn, so it follows M2's own VDS.
- Single-finger copies do not track wide devices at ss and ff, because the kit's corner shift of
  the threshold scales with the instance's total width. The M2 copy has three fingers and the
  tail and sink units are 9.6 um and 7.5 um fingers.
- A tail of W 400, L 0.5 on a 40 uA reference was too slow to settle. It is now L 0.35 on an
  80 uA reference.
- With enable low, lvt PMOS leakage at ff_hot reached 1.7 uA. A standard-threshold header now
  feeds every lvt PMOS source.
- The sinks left saturation at ss_hot with 0.15 V across their degeneration. The drop is now
  0.1 V.

Path mismatch from the CS reference
-----------------------------------

After the core took the sizing's point, the simulated high-gain path mismatch was 0.85 dB at
tt (ac bench through ``signoff sim``), with A2 low. M2 carried 3.25 mA against the 3.9 mA of the sizing, because the PMOS mirror
that feeds the M2 copy gives less than its width ratio at the copy's drain level. The mirror
was widened from 18 to 19 fingers of 5 um, found by simulation (22 fingers overshot to
-0.35 dB). The simulated mismatch is now -0.11 dB in high gain and 0.00 dB in low gain at tt,
and within 0.6 dB at every corner.

The sizing's chosen point moved with the bias model
---------------------------------------------------

The sizing first used a placeholder beta multiplier (unit W 5, L 1, 20 uA). With the real one
(W 10, L 1, 25 uA) the corner scaling of every current changed, and the shortlist picked another
point: ID2/ID1 2.3 and load drop 0.45 V, with followers at 1.6 mA. The schematics were moved to
that point, and a test now checks that the schematic carries the sizing's chosen sizes.

High-gain window of the function bench
--------------------------------------

At ff_hot the function bench (through ``signoff sim``) refused its own high-gain window: the fit residual of v(in) was
11 % of the tone. The window ended at the half-vdd crossing of hg, but the range switches start
to conduct as soon as hg leaves vdd by one PMOS threshold, and the edge couples into the input.
The window now ends where hg leaves 98 % of vdd, and the start-up bench's first state ends where
en does the same.

Tail headroom at ff_hot_lowvdd
------------------------------

The operating points of the final noise runs of the first circuit (CI run of commit 42df60f,
schematic) put the tail's VDS only 25 mV above its VDSAT at ff_hot_lowvdd (0.207 against 0.182 V),
where VX sat near 0.57 V and the degeneration dropped 0.36 V at 2.4 mA. The tail is now 70 fingers
at L = 0.25 um on a 0.24 V drop, with VX near 0.6 V, and keeps at least 0.12 V over ten mismatch
samples at that corner (own row tail_margin_mismatch_lowvdd). The noise this cost is in the section
on noise at ff_hot_lowvdd below.

Loads and the drawn core
------------------------

- The generic res_high_po symbol at W = 2.85 um did not match the drawn units in LVS, because Magic
  extracts the generator's units as res_high_po_2p85 and netgen keeps the two apart. The core now
  uses the res_high_po_2p85 symbol, which simulates like res_high_po at that width (762.8 ohm at
  L = 5.44 um, same noise and temperature drift, in a one-unit deck at tt).
- With whole units (RAP 3, RBP 4, RAN 7, RBN 12) the low-gain path mismatch came out 0.29 dB at tt
  (ac bench through ``signoff sim``, schematic). The sizing now trims I2 for the high-gain match and
  the CS switch count for the low-gain match, which first moved MSWN from 276 to 186 fingers and MSWP
  from 120 to 124, and left 0.10 dB at tt on the same bench. The loads were later cut into smaller
  units (see the range step below).
- With the single-finger tables a free search of the sizing chose another point, whose continuous
  loads (RAN near 6 units, RBN near 10.3) left 102 mdB that no switch count could trim. The search is
  now pinned to the drawn point and to 38 and 171 fingers for M1 and M2.

Layout parasitics
-----------------

- With the generator's full-height metal 1 on every source and drain, the extraction gave swn 281 fF,
  swp 142 fF and 24.6 fF from cgo to in, from side-wall coupling between neighbouring strips. Drain
  metal now sits in the upper half of each finger and source metal in the lower half, which gave
  217 fF, 110 fF and 15 fF and raised the step at tt from 5.48 to 5.57 dB (ac bench of the core's
  own configuration, extracted).
- The cgo and cso buses ran 0.5 um apart over 94 um and coupled 19 fF while swinging in opposite
  phase. They are now 2 um apart, with the vdd bus between swp and swn.
- Gate straps spread across the dummies put one past the end of a gate bar (Magic rule via.5a).
  Straps are now spread over the real fingers of the shortest row only. Local interconnect on the tap
  strips also needed 0.08 um past its contacts (li.5), and the metal 3 straps needed to pass their
  end vias (m3.4).

Tail headroom and the bias references
-------------------------------------

- With the sizing's tail judged against 0.1 V of margin, the schematic gave only 0.048 V at
  ff_hot_lowvdd against a prediction of 0.124 V (ac bench through ``signoff sim``, schematic). The
  PMOS mirror that feeds the g1 replica (Mvxref) has under 0.3 V across it at 1.62 V and loses
  current, which lowers VX by about 60 mV. The tables hold no pfet_01v8_lvt, so the sizing cannot
  model it, and it now judges the tail against a 0.17 V guard instead.
- ngspice cannot name a device inside a vectored xschem instance in an @ probe. The tail's first
  finger (Mtail0) is placed on its own for the margin probe, and the tail and sink currents are read
  in the bodies of their degeneration resistors.
- Once the tail and sink references became single-finger diodes at 25 and 20 uA, settling grew to
  1.17 us at ss_cold, since those currents charge 5 pF and 10 pF. Cfilter and Csink are now 2.5 pF.

Enable settling
---------------

At ss_cold the first circuit settled in 0.91 us, with M2's current last (enable bench through
``signoff sim``, schematic). The input node keeps rising while g1 settles (the g1 decoupling of
5 pF is fed through about 14 kohm of replica), and Cc carries that ramp onto g2, so I2 overshot by
40 % and recovered through Rb (Cc + Cg2). Halving the g1 decoupling gave 0.73 us, and halving Rb too
gave 0.51 us, on a copy of that run's deck. The g1 decoupling is now 2.5 pF and Rb 5.6 kohm, a
compromise with the Rb noise at 100 MHz (see the next sections).

Function bench time
-------------------

On the single-finger core the function bench with its global 40 ps step cap took 201 s at tt. With
the cap gone ngspice stepped straight over the sine source, with three points in a 20 ns window. The
tone now runs only from 10 ns ahead of each window, and two pulse trains that drive nothing force a
point every 100 ps while it is on. The bench takes 15 to 25 s on the extracted core and reads
18.44 dB at tt against 18.45 dB from the ac bench (run of every bench at every corner through
``signoff sim``, extracted core).

Replica of the load unit
------------------------

The bench replica of the load unit was first written at L = 5.44 um, and read I1 0.45 % off once the
core moved to 5.47 um. A test now compares the replica's length and unit counts with the netlist of
the core.

Noise at ff_hot_lowvdd
----------------------

Widening the tail's margin first cost noise. With 72 fingers at gm/ID 9 on 98.6 ohm (0.17 V drop)
the high-gain NF at ff_hot_lowvdd read 4.96 dB at 500 MHz and 5.47 dB at 100 MHz, and Rb at
3.75 kohm for settling added about 0.2 dB at 100 MHz (every bench at every corner through
``signoff sim``, extracted core). A ``.noise`` breakdown at 500 MHz in high gain (F - 1 = 2.13) gave
M2 0.87, the tail with its degeneration 0.60, RAP 0.28, followers and sinks 0.26, and Rb 0.25 at
100 MHz only. The tail's term goes as I1 over the drop across Rdeg.

- More tail fingers at gm/ID near 12 did not help: 118 fingers on a 0.22 V drop gave only 33 mV less
  VDSAT, S11 fell to -10.95 dB and NF improved by 0.07 dB.
- A shorter tail (L = 0.25 um) lowers VDSAT by about 70 mV at the same finger count, so the drop
  could grow to 0.24 V. With VX raised slightly this gave 4.74 dB at 500 MHz.
- VX barely follows Rvx at ff_hot_lowvdd, because the mirror Mvxref has 0.26 V across it against a
  VDSAT of 0.25 V and delivers 54.6 uA against about 60 uA. Rvx 9 % longer raised VX by only 24 mV.
- A 5 pF tail filter with Rb at 5.6 kohm settled in 0.94 us at ss_cold, and 0.86 us with Rb at
  3.75 kohm. With the filter at 2.5 pF, Rb at 5.6 kohm settles in 0.60 us and its 100 MHz term is
  smaller than at 3.75 kohm.

Every NF row now has at least 0.29 dB of margin at every corner on the extracted core (hg 500 MHz
4.69 dB, 100 MHz 5.08 dB, 1 GHz 5.03 dB, lg 6.21 dB at the worst corners).

Range step
----------

With loads of 3, 4, 7 and 12 units the extracted step was 5.02 dB at ff_hot_lowvdd, and ten
mismatch samples there reached 4.65 dB on the schematic. One more RBP unit would add about 1.1 dB
and overshoot at ss_cold. Units of 4/3 the resistance (L = 7.62 um) give 4, 6, 10 and 18 units, so
RBP/RAP is 1.5 in place of 1.33, at about twice the resistor area where doubled units would need
four times.

- With RAN at 9 units the load came out 3.6 % high, so the sizing cut I2 to 3.93 mA, which raised
  the high-gain NF at ff_hot_lowvdd to 4.84 dB and the low-gain NF to 6.32 dB. RAN is 10 units, with
  I2 at 4.57 mA and 0.5 mA more supply current.
- The low-gain trim then chose 395 CS switch fingers (against 155 with RAN at 9), close to the
  I2/I1 ratio of the switches, and MSWP 141. The larger switch's drain capacitance costs 0.15 to
  0.2 dB of step at every corner.

The step is now 5.37 to 5.88 dB over the five corners (extracted), 5.03 to 5.55 dB over ten mismatch
samples at ff_hot_lowvdd. Its spread comes from M1's output resistance at low VDS. A finer RBP
(four units in parallel with two strings of three, a ratio of 4.67) and less switch capacitance are
left for a later pass, and no row judges the step under mismatch.

Model bench
-----------

The entries below come from the model bench (``python3 -m lna.model`` through ``signoff sim`` at the
named corner), which simulates lna_core extracted and the other cells as schematics.

- Every DC point of a sweep that holds lna_bias falls back to gmin stepping, so a 121-point input
  sweep took 79 s at tt. Removing either the CS reference loop or the g1 replica from a copy of
  the bias lets each point converge from the last, and the operating point is the same either
  way. The sweeps are now 31 points at the input and 25 at the CS gate, which the fifth-order fits
  still cover with 21 points in their windows. The bench takes about 1.5 min a corner alone, and
  ss_cold ran past the 3 minute limit while a full sign-off ran beside it, so its limit is 6
  minutes.
- A milliohm source resistor holding the input stalled every DC point in gmin stepping. The input
  is now fed through a noiseless 50 ohm and held at AC by a 1 F capacitor where a run needs it.
- The block runs at tt showed each drain's conductance about 7 % higher at 500 MHz than at DC
  (5.20 against 4.87 mS at the CG drain in high gain), because the gate decoupling (Cgate on g1,
  Cc on g2) divides the Miller current from the drain back into the gate, and the CG
  transconductance 4 % lower than the DC sweep's slope. The first model, with DC conductances and
  DC slopes, stood 0.07 dB under the transistors in both ranges at tt only because these partly
  cancelled. The drains now take their admittance at 500 MHz and each linear term its value from
  the block's AC run, while the curvature still comes from the DC sweeps.
- The followers' gain and output impedance were first measured with both gates driven in phase.
  The sinks share vbsf, which a common-mode drive moves, so the model's gain stood 0.07 dB under the
  transistors in both ranges at tt. Driven in antiphase, as the two drains drive them, the error
  is 0.002 dB in high gain and 0.001 dB in low gain.
- At ff_hot the noise fit gave the input node a density of -6e-24 A^2/Hz against 7.6e-22 A^2/Hz
  for the CG channel, a rounding remainder of a source that is nearly zero there. Densities down
  to -2 % of the largest are taken as zero; a larger negative one still stops the fit.
- With white noise sources fitted at 500 MHz alone, the model's NF at 100 MHz stood 0.07 to 0.51
  dB under the transistors' over the five corners, since it carried no flicker noise. Fitting
  every source at 100 MHz too, the three input-side sources came out with a negative density at
  tt (-2.7e-22 against 1.8e-21 A^2/Hz for the CG channel): below 500 MHz the g1 and CS gate
  decoupling hold less, which the model's network does not carry. Only the CS drain and the
  followers, whose runs hold their inputs, now take a flicker part from 100 MHz. In the sign-off
  run of 06b0795 the model's NF is within 0.17 dB of the transistors' at 100 MHz and within
  0.16 dB at 500 MHz and 1 GHz, at every corner and in both ranges.
- The model's two-tone window first ended 3.6 ps short of 100 ns, on ngspice's last time step, and
  the IIP3 measurement refused it. The window is now put on a uniform grid before it is written.

Transistor two-tone
-------------------

From ``make twotone`` (benches/twotone.sp through ``signoff sim``, lna_core extracted, low gain).

- A window starting at 200 ns read the tt IIP3 0.2 dB low (5.62 against 5.82 dBm). The products lie
  70 to 80 dB under the tones, so the last of the settling after the tones start leaks into their
  bins. The window now starts at 400 ns; an 80 ps run to 1.6 us moved the figure by only 0.02 dB
  beyond that.
- ngspice puts no time point on a transient's start time, so the window did not hold whole
  periods and the IIP3 measurement refused it. A dummy pulse source with a corner at 400 ns puts
  one there.
- Settling at 80 ps steps and forcing 20 ps points only in the window was slower and read 0.12 dB
  higher at tt. The bench keeps a 20 ps maximum step from the start, at about 8 minutes a corner.

Leaf schematics drawn with wires
--------------------------------

- In the kit's MOS symbols the bulk pin sits on the drain-source line at gate height, so a gate
  line drawn straight past a device at that height joins the gate to the bulk without a warning.
  Gate lines between devices side by side run at another height.
- A pin anywhere on a wire joins it, but two wires join only where one ends on the other, so each
  junction has a wire ending there. Each redrawn cell was netlisted and compared instance by
  instance with its netlist before the redraw: the same models, parameters and nets under one
  renaming of internal nets.

Tail, coupling and followers drawn
----------------------------------

- Magic's res_high_po generator draws five widths only, so the schematic's resistors of 1, 7.9 and
  17.15 um could not be drawn. The tail's degeneration is now one 5.73 um unit (L 1.1 um), each
  sink's two 5.73 um units in parallel (L 0.92 um), and Rb, the gate filter and every bias
  resistor 1.41 um wide. The sizing sizes a degeneration as the fewest parallel units of at least
  0.8 um, so that the contact heads stay under half of a unit's resistance.
- The followers were one instance of 61 fingers each. They are now 61 single fingers, as the kit
  scales a corner's threshold shift by the width of one instance.
- In lna_sf the sink's and the follower's output straps met over the output bus at unrelated
  places, some under 0.3 um apart, and Magic's DRC gave 24 metal 3 spacing errors. A metal 3
  plate over each output bus now merges them.
- With the tail and the coupling drawn, the model's CG drain sweep at ff_hot_lowvdd left a
  fit residual of 1.01e-3 of its swing (the limit is 1e-3), and the model bench stopped there.
  M1 nears triode at the low end of the input window, which a fifth-order fit over 0.1 V does not
  follow: its cubic term was -110 V/V3 against -86 from a 0.07 V window. The fits are now
  seventh order, with a residual of 1.2e-4 and a cubic term of -89 V/V3 there. The model's
  low-gain IIP3 at tt is then 4.60 dBm (model bench through ``signoff sim``, tail and coupling
  extracted), against 4.51 dBm in the landed run of 06b0795 with both still schematics.

Tail margin under mismatch
--------------------------

With the followers written as single fingers the mismatch draws of every later device changed, and
tail_margin_mismatch_lowvdd read 0.0989 V at one of its ten samples against 0.1 V (ac bench at
ff_hot_lowvdd through ``signoff sim``, core, tail, coupling and followers extracted). The samples
ran from 0.099 to 0.130 V with a mean of 0.118 V, under the 0.132 V of the nominal run, and the
low ones were those where I1 came out high, with M1's VDS lowest too. The sizing's tail margin at
tt went from 0.23 to 0.25 V, which takes Rdeg from 135 to 124 ohm. The sizing predicted 0.055 dB
more NF at ff_hot_lowvdd for it. In the next full run (``make test`` of the commit that draws the
followers) the row read 0.121 V at its worst sample, high-gain NF at 500 MHz 4.77 dB at its worst
corner, and the stretch row 3.99 dB at tt against 3.94 dB before.

Follower fault on a drawn cell
------------------------------

The fault follower_length sets the followers to L = 1.8 um in the schematic, and with lna_sf
drawn its build now redraws the layout from that netlist. The longer fingers first overran the
axis between the two halves, which was set by the sink columns alone, and the dummies' contacts
fell outside the metal strip that ties them to the body, so the extraction failed and the fault
caught nothing. The axis now clears the wider of the two columns, and a long dummy gets a metal 1
plate over its contacts. The drawn cells at their own lengths extract to the same netlists as
before.

Coupling capacitor's bottom plate
---------------------------------

We extracted lna_cscoup both ways round, with lna_core and lna_tail extracted and the followers
and bias as schematics (ac and noise benches through ``signoff sim`` at two corners). The bottom
plate adds 85 fF to ground on whichever node it sits on.

.. list-table::
   :header-rows: 1

   * - Plate on
     - S11 HG, ss_hot (dB)
     - S11 HG, ff_hot_lowvdd (dB)
     - NF HG 500 MHz, ss_hot (dB)
     - NF HG 500 MHz, ff_hot_lowvdd (dB)
   * - in
     - -11.39
     - -11.10
     - 4.553
     - 4.697
   * - g2
     - -11.45
     - -11.17
     - 4.567
     - 4.711

On g2 the plate divides the CS gate swing, so the CS path loses about 0.05 dB and the NF rises by
0.014 dB. On in it loads the match, which costs 0.05 to 0.07 dB of S11 and grows toward 2 GHz. The
plate is on g2.

Bias drawn
----------

The entries below come from ``signoff extract`` and ``signoff run signoff/lna_bias.toml`` while the
bias was drawn, with the other cells as schematics.

- Magic's DRC first found vias as wide as the metal 1 over a 0.23 um diffusion strip, rail vias
  with no metal 2 beyond them, metal 1 under its minimum area on the unused lower gate contacts of
  the short fingers, and metal 3 risers starting flush with via 2. Both metals now run 0.05 um
  past each via, each rail via has its own metal 2 tail, each lower gate contact is a 0.36 um pad,
  and the risers start 0.1 um below their via.
- Settling after en was 0.71 us extracted against 0.57 us on the schematic at ss_cold. The
  start-up node kick is charged by Mpull's 1 uA, and its bus ran the whole 250 um width of the cell
  beside enb, which falls at the en edge. The buses now end at their last connection, kick is the
  lowest and shortest, away from enb, and Mpull, Mkoff, Mstart and Msense stand side by side. kick's
  wiring fell from about 37 to 14 fF and settling to 0.59 us.
- The extracted bias gives currents 1 to 2 % under the schematic's, because the kit's models
  depend on the width of one instance and not only on W/nf. A scratch copy of the schematic with
  the mirrors written as single fingers matched the layout's beta core current within 0.2 % and M1,
  the tail and the followers within 0.4 % (M2 within 1.1 %). The schematic keeps its multi-finger
  mirrors, and every row simulates the extracted bias.

Crossings with every block drawn
--------------------------------

At ss_cold_hivdd the startup bench refused its own run: over the last tenth of the state after the
en toggle the supply current alternated by 0.65 % from one time point to the next, against the
0.5 % that a final value allows, while every bias current stayed flat within 1e-9 A. This is the
trapezoidal rule ringing on the supply source's current once the bias is extracted. The startup
bench now integrates with Gear's method, and idd_ratio is 1.00 there and at tt (startup bench
through ``signoff sim`` on benches/crossings.toml).

Stretch row attempts
--------------------

With every cell extracted the high-gain NF at 500 MHz is 4.00 dB at tt against the stretch row's
3.8 dB. In the review's noise breakdown at tt, made with the core alone drawn, M2 gave 48 % of
the output noise, the tail 20 % (14 % from its degeneration), the loads 15 % and the followers 9 %.
We did not repeat it. Each attempt below is a scratch copy of the
whole circuit, redrawn and extracted, with the noise, ac and supply benches through ``signoff sim``
at tt (and at ff_hot_lowvdd where a headroom row could move). The baseline is 4.00 dB at 10.20 mA.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - NF HG 500 MHz, tt (dB)
     - Supply at tt (mA)
     - Cost elsewhere
   * - Tail's noise
     - VX 38 mV higher (longer g1 replica resistor) and the tail's Rdeg from 124 to 153 ohm, with
       its reference resistor scaled
     - 3.88
     - 10.18
     - tail margin at tt 0.213 V against 0.225 V
   * - M2's gm
     - CS reference mirror from 21 to 25 fingers (I2 about 19 % higher), RAN from 10 to 12 units and
       RBN from 18 to 21 to keep both paths matched and the step
     - 3.83
     - 11.34
     - 1.14 mA, core 17 um wider
   * - Both
     - the two changes together
     - 3.71
     - 11.33
     - tail margin at ff_hot_lowvdd 0.118 V nominal, too little for the mismatch row's 0.1 V
   * - Both, tail's share halved
     - as above with Rdeg at 138 ohm
     - 3.77
     - 11.34
     - tail margin at ff_hot_lowvdd 0.145 V nominal, NF at ff_hot_lowvdd 4.51 dB against 4.78 dB

We made no attempt on the loads. A larger load drop lowers the load and follower terms, but it
moves the follower outputs down, and the sinks sit only 13 to 30 mV inside saturation at the
crossing ss_hot_rlow.

Only the last attempt meets the stretch row, by 0.03 dB, and it pays for it elsewhere: 1.14 mA
more at tt, which leaves 0.66 mA of the 12 mA row in place of 1.8 mA, S11 in high gain 0.1 dB
worse at tt (-11.40 against -11.51 dB), the range step 0.03 dB lower at ff_hot_lowvdd, and a core
17 um wider. The tail attempt alone costs no current but takes the tail's margin at ff_hot_lowvdd
down to about 0.12 V nominal, under the spread that the mismatch row has shown. We keep the
design as it is, and the stretch row stays open at 4.00 dB. Since the core was redrawn for
capacitance ("Third range wiring" below) it reads 3.98 dB (make test on the tree of commit 6d17de1).

Model input
-----------

The entries below come from the model bench through ``signoff sim`` with every cell extracted.
Before the change the model's high-gain S11 at 1 GHz stood 1.66 dB worse than the transistors' at
ss_hot (-9.83 against -11.49 dB), while low gain agreed within 0.08 dB.

- The CG current depended on v(in) alone, so the CG drain's swing never reached the input. A
  conductance and a capacitance from cgo to in, fitted from the current that returns through the
  held input in the CG drain's own AC run, brought S11 within 0.97 dB at ss_hot, just inside the
  1 dB row. The CS drain returns about 120 fF to the input too, through M2's gate-drain
  capacitance and Cc. A capacitance from cso to in, fitted the same way from the CS drain's run,
  brings every corner within 0.10 dB.
- The feedback's 5 % reactance check at 1 MHz failed at tt (5.4 %) and ss_cold (7.1 %), because
  M1's gate decoupling has its corner near 3 MHz. The CG drain's AC run now starts at 10 kHz,
  where the feedback is flat.
- The high-gain gain at the band edges did not move: 0.28 dB low at 0.1 GHz and 0.40 dB high at
  1 GHz at ss_hot, against 0.5 dB. Gain is taken from v(in), so nothing at the input can move it.
  In high gain each drain carries an open segment (RB behind the off switch's capacitance), whose
  conductance rises with frequency (4.29, 4.41 and 4.75 mS at 0.1, 0.5 and 1 GHz at ss_hot on the
  CG drain), while the model holds one admittance per drain fitted at 500 MHz. With both drain
  loads set to their 1 GHz values in a scratch run at ss_hot the 1 GHz error fell to 0.06 dB and
  the model's NF at 1 GHz came within 0.12 dB. The segment is not modelled yet, and the model's
  high-gain NF at 1 GHz is 0.15 to 0.22 dB under the transistors'.

Whole-space sizing
------------------

The figures here come from ``python3 -m lna.sizing --explore`` on this machine (the sizing's own
prediction, no simulation).

- The search stopped after stage one with "no CS switch count matches the paths within 10 mdB",
  the best leaving 37.6 mdB. It trimmed the CS switch's fingers alone. One switch finger moves the
  low-gain match by 1 to 2 mdB, but the switches' floors fix where that range starts, and one RBn
  unit moves it by about 250 mdB, so no finger count could close the last step. The trim now takes
  RBn's unit count and both switches' fingers together, and ends at 4.05 mdB.
- The first joint trim kept the combination with the least mismatch, which put MSWN at 337 fingers
  with Rsw far under its share in one path and near it in the other. It now keeps, of those within
  5 mdB, the one whose switches stand least above their floor (1.63 times at the whole-space point).
- The switch floor was first taken at ss_cold, where the switches are weakest in threshold, and
  left Rsw at 0.101 of RB at ff_hot_lowvdd, where low mobility and the low supply weaken them more.
  The floor is now the largest over every corner.
- Stage one ran at 53,700 points/s. Most of its time went to np.unique on the full grid to find
  the shared sub-grids of each device. Each sub-grid is now built once from its own axes and spread
  to every point by index, and stage one runs at 119,000 points/s.

The third range adds RCp and RCn to the search beside RBp and RBn. Stage one sizes RC for a step of
6 dB below low gain and screens the third range's NF at 500 MHz (8.6 dB) and its S11 with the other
two. Stage two solves RC for the step and the match on the network, with the third switches at
their floor (Rsw at most RC at the weakest corner, where the low-gain switches are held to 0.17 of
RB). The trim then rounds RCp and takes RCn's units with MSWCN's fingers, RB before RC, since the
third range closes both segments. The CG switches stay at their floors, because the third one
moves the step as much as the match. The search ends at 80 and 277 fingers for the low-gain
switches, 41 and 122 for the third ones, RB 6 and 17 units and RC 18 and 52 units, with 0.05,
-7.41 and 7.60 mdB of path mismatch at tt in hg, lg and r3. The third step is 5.52 to 5.90 dB over
the five design corners, and the third range's NF reaches 9.32 dB at ff_hot. Stage one ran at
112,725 points/s. These are the sizing model's predictions from ``python3 -m lna.sizing --explore``.

- The drawn point keeps its switches (70, 200, 45 and 100 fingers), so only whole units can trim
  it. No RCn count matched within 8 mdB next to 16 RCp units, the continuous value being 15.8, and
  the trim took 14 RCp and 52 RCn units (1.8 mdB), which puts the third step at 5.28 to 5.66 dB over
  the design corners. RBn came out 18 units (-6.9 mdB). These are predictions from
  ``python3 -m lna.sizing``.
- The switches' DC resistance was taken from the tables' drain current, which interpolates from a
  floor of 1e-30 A between the first VDS points and is useless below 50 mV. In the third range it
  made the CS operating point jump by hundreds of mdB from one RCn unit to the next. The DC
  resistance now integrates the switch's output conductance from zero VSD.

Third range switches
--------------------

The third segment first had switches scaled like the low-gain ones, 75 fingers on the CG side and
210 on the CS side (about 0.15 and 0.42 pF of drain), with 15 RCP and 44 RCN units. With hg high
both switches are off, but their drains and the RC units still hang on cgo and cso. The high-gain
flatness (gain_hg_flat) at ss_hot went from 1.18 to 1.81 dB and the high-gain gain fell 0.35 dB
(ac bench through ``signoff sim --schematic`` at ss_hot, against the same bench on the core without
the third segment). Runs with one switch at a single finger split the cost: the RC units alone gave
0.19 dB, the switches the rest.

A segment costs the least capacitance for its resistance when the switch takes about a third of it,
because a finger's R times C (about 1.7 ps) is well below a unit's (about 5 ps). The low-gain
switches were far from that, at 4 % of RB on the CS side. The fix sizes every switch with its
capacitance:

- MSWP 70 and MSWN 200 fingers (were 141 and 395), with RBN at 19 units, keep the step within
  0.2 dB of the old one at ss_hot and ff_hot_lowvdd;
- the third switches are 45 and 100 fingers, with the RC units set by the sizing;
- with all three segments, gain_hg_flat at ss_hot is 1.11 dB, below the 1.18 dB of the core before
  the third range, and the third step is 5.6 to 5.9 dB at the hot corners (same bench and view).

Third range wiring
------------------

The first drawing of the third segment put all 104 load units in one interleaved row about 350 um
long, with every segment bus running its whole length. With every cell extracted the high-gain
flatness at ss_hot came out 2.18 dB (1.73 dB before the third range), the range step at
ff_hot_lowvdd 5.05 dB (5.37 dB) and S11 in high gain at ff_hot_lowvdd -10.90 dB, with 1510 fF of
drawn wiring in the core. The schematic gave 1.07 dB of flatness, so the wiring's capacitance on the
drains and on the open segments took most of it.

The core was redrawn for capacitance, each step judged by the ac bench with every cell extracted:

.. list-table::
   :header-rows: 1

   * - Step
     - Flatness, ss_hot, dB
     - Step, ff_hot_lowvdd, dB
     - S11 high gain, ff_hot_lowvdd, dB
     - Wiring, fF
   * - one interleaved row
     - 2.18
     - 5.05
     - -10.90
     - 1510
   * - units grouped by path, each path's buses ending at its block
     - 1.65
     - 5.20
     - -11.12
     - 1354
   * - M2's gate straps kept off its drain straps, narrower gate bus
     - 1.65
     - 5.20
     - -11.21
     - 1350
   * - M1's straps likewise, metal 2 bars pulled back from the gate bars
     - 1.64
     - 5.21
     - -11.25
     - 1329

Grouping alone made S11 in high gain at ss_hot 0.19 dB worse. Scaling single capacitor pairs in
the extracted deck showed M2's drain-to-gate wiring (cso to g2) and g2 to vss as the strongest
levers on S11, which the strap order then cut. With the units grouped by path, the two loads
sit side by side in the one row (the CG load, then the CS load) where they were interleaved before,
so a gradient along the row shifts the paths apart; no bench models such a gradient. Matching
within each load is kept by interleaving its own segments.
