lna: wideband noise-cancelling LNA for SKY130
=============================================

The lna is an inductorless low-noise amplifier for the front end of a multi-standard receiver,
0.1 to 1 GHz, in the SKY130 kit at transistor level. A common-gate (CG) device matches the 50 ohm
input and a common-source (CS) device senses the same node through a coupling capacitor. The CG
device's channel noise and distortion reach both drains with the same sign and cancel in the
differential output while the two path gains are equal. Each path therefore has its own switched
polysilicon load, and the two loads are sized together so that the paths stay matched in all
three gain ranges. Source followers drive the outputs, and a constant-gm beta multiplier with start-up
and an enable pin biases every branch. There is no trim.

.. code-block:: text

                 vdd ────────────────┬──────────────────────────────┬─────────────────┐
                        [RAP || RBP+switch || RCP+switch]   [RAN || RBN+switch || RCN+switch]
                        hg ─┤ MSWP   g3 ─┤ MSWCP            hg ─┤ MSWN   g3 ─┤ MSWCN   │
                               │ cgo                               │ cso            lna_sf
   50 ohm ─┤├─ in ──┬──── M1 (CG, gate g1)                    M2 (CS) ───────  outp = SF(cgo)
          DC block  │          │                                   │            outn = SF(cso)
                    │       lna_tail                               └─ g2 ── Cc ── in
                    │                                                   └─ Rb ── vbcs
   en ───── lna_bias (beta multiplier, start-up, enable) ── vbcg, vbtail, vbcs, vbsf
   hg, lo ── static gate ── g3 = hg OR NOT lo

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - in
     - input
     - RF input, about 0.6 V DC, behind an external DC block
   * - outp, outn
     - output
     - differential output, DC coupled from the followers; outp follows the CG path, outn the CS path
   * - en
     - input, CMOS
     - 1 enables, 0 turns off the bias and every branch
   * - hg
     - input, CMOS
     - 1 selects high gain whatever lo is
   * - lo
     - input, CMOS
     - with hg at 0, 1 selects the third range (about 6 dB below low gain), 0 low gain
   * - vdd, vss
     - supply
     - one supply, 1.62 to 1.98 V

Gain is v(outp, outn) over v(in), the voltage at the input pin.

Gain ranges
-----------

.. list-table::
   :header-rows: 1

   * - hg
     - lo
     - Range
     - Loads
   * - 1
     - 0 or 1
     - high gain
     - RA alone
   * - 0
     - 0
     - low gain, about 6 dB below high gain
     - RA with RB across it
   * - 0
     - 1
     - third range, about 6 dB below low gain
     - RA with RB and RC across it

Each load segment RB and RC has its own PMOS switch at vdd. The third switches' gate is hg OR NOT lo,
from a static gate of six transistors inside lna_core, so hg wins whatever lo is.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Source
     - 50 ohm, through a DC block (the benches use 470 pF) and 150 fF of pad
   * - Load
     - 100 fF on each output
   * - en, hg and lo
     - CMOS levels; the benches drive them through 1 kohm with 1 ns edges

The input sits at the CG source level, set by the g1 replica in the bias, so it must be AC
coupled. The DC block charges through the source and the input after en rises. The settling
budget allows a block of up to 1 nF within the 1 us enable time, but only 470 pF has been
simulated.

Results
-------

Every figure below comes from one sign-off run, ``make test`` on the tree of commit 37b96f6, run by
.ci/run in a clean clone with an empty HOME (its run folders, not committed, were
build/signoff_37b96f6), which printed SIGNOFF PASS for all six configurations. Its circuits are
those of commit 6d17de1, whose own ``make test`` gave the same figure in every table. Each table
names it again. Every row on the transistors runs with all five cells extracted from their Magic
layouts (capacitance only). The wiring between the cells is not drawn, since there is no top-level
layout yet, so none of its capacitance is in these figures. The rows of the model come from the
Verilog-A model, fitted at the same corner in the same run to the same extracted cells. Corners are
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C) and
ff_hot_lowvdd (1.62 V, 85 C). The stretch row (nf_hg_500m_stretch) is missed and gates nothing.

.. include:: results.rst

The branch currents exceed the specification's budget of about 2, 3, 1 and 0.2 mA in three
branches, each for a row, and the total stays under the 12 mA limit of idd_hg:

- The CS stage carries more than 3 mA because its own channel noise is not cancelled, so the
  high-gain NF (nf_hg_500m) sets its transconductance. Its load of ten RAN units, which holds the
  range step (lg_step), took it up by another 0.5 mA.
- The followers carry 1.7 mA each because their noise counts four times in low gain, where the
  path gain is halved, and the low-gain NF (nf_lg_500m) at 85 C needs it.
- The bias carries the references that track at ss and ff, the g1 replica and the CS reference
  loop, which the settling row (bias_settle) and the corners of the gain rows need.

The supply current is highest in the third range, 11.14 mA at tt (idd_r3) against 10.20 mA in high
gain. The smaller loads lift the CS drain by 0.37 V, and M2, at its short length, then draws about
0.9 mA more. That figure is the total less the other branches, from an operating-point run at tt of
the supply bench's deck in the run above, every cell extracted, in high gain and in the third range,
outside any configuration: the total went from 10.20 to 11.14 mA, the CS drain from 1.33 to 1.70 V,
and the tail and the two followers together moved by 0.06 mA. The current-sense probes of the supply
bench read the always-on load segments alone, so they hold only in high gain, and no bench prints
the branches in the other two ranges.

The supply current rows bound tt only, and the current rises well above 12 mA at the fast corners.
In the third range the ac bench of the run above prints 11.14 / 6.80 / 9.85 / 16.99 / 15.23 mA at tt
/ ss_cold / ss_hot / ff_hot / ff_hot_lowvdd (read from each corner's simulator log; no row judges
the corners other than tt). In high gain the supply bench runs at tt alone, and the enable table of
the results above gives the peak after en at every corner, 19.07 mA at ff_hot. At the crossing
ss_hot_rlow (ss, 1.62 V, 85 C, low resistors), outside sign-off, the lna draws 12.88 mA in high gain
and 14.05 mA in the third range (runs on the tree of commit 37b96f6, every cell extracted, in the
crossings record). A supply for the lna should carry about 17 mA, and 19 mA for 0.2 us after en.

Plots
-----

The curves are drawn by lna/plots.py from the sign-off run above, with every cell extracted; each
plot's footer names its folder and corner. The transistor
spectrum of the two-tone plot comes from the ``make twotone`` run named under Linearity, and the
model's from the sign-off run.

.. image:: gain_s11.png

Gain and S11 against frequency in the three ranges at tt.

.. image:: nf.png

Noise figure against frequency in the three ranges at tt and at the worst corner for high-gain NF.

.. image:: enable.png

Bias currents after en rises at tt, with the 2 % band and the 1 us mark. The enable time is the
bias_settle row: every bias current, M1's included, stays within 2 % of its final value after
0.63 us at the slowest corner (ss_cold). en low turns off the bias head switch and pulls every
mirror gate to its off rail.

The enable table gives the peak supply current after en rises and the time it stays above 1.2
times its final value. Only at ff_hot does it pass that share, peaking at 19.0 mA for 0.20 us.
A regulator ahead of the lna has to carry that peak.

.. image:: twotone.png

Two-tone output spectra at tt (500 and 510 MHz, -30 dBm a tone) in low gain and in the third range,
from the transistors and from the model, each panel with both IIP3 figures.

Range change
------------

A change of range moves the outputs' DC, since the loads change, and steps the input by a few mV,
which the DC block and Rb then take up. The largest step of the outputs' DC comes with hg falling
with lo high, from high gain to the third range; largest here means the step, not the slowest
change. ``make rangechange`` times it with a 500 MHz tone at -30 dBm on, at ff_hot and ss_hot, with
every cell extracted and with a DC block of 470 pF and of 1 nF. Each figure is the time after hg
starts to fall until the tone's amplitude at the output stays within 0.5 dB of its final value, and
until each output's DC stays within 2 % of its step. The run was ``make rangechange`` on
the tree of commit 6d17de1 (its folder, not committed, was build/rangechange_6d17de1). A run on the
tree of commit 875ba79, before the core was redrawn, gave the same figures within 2 ns.

.. list-table:: Range change, high gain to the third range, every cell extracted
   :header-rows: 1

   * - Corner
     - DC block
     - Tone within 0.5 dB, ns
     - DC within 2 %, ns
     - Step of outp, mV
     - Step of outn, mV
   * - ff_hot
     - 470 pF
     - 8
     - 88
     - 443
     - 435
   * - ff_hot
     - 1 nF
     - 8
     - 84
     - 443
     - 435
   * - ss_hot
     - 470 pF
     - 10
     - 110
     - 340
     - 341
   * - ss_hot
     - 1 nF
     - 10
     - 102
     - 340
     - 341

The tone settles within a few periods, so a receiver can use the new range after about 10 ns. The
outputs' DC takes about 0.1 us from high gain to the third range. A change that raises the gain is
slower, and outn then does not settle within 0.1 us. The stage after the lna must follow a step of
up to 0.45 V or take the outputs AC coupled. The function bench walks the four codes with 20 ns
windows at every corner (rows function_r3_step and function_code_hg_lo).

Linearity
---------

The low-gain and third-range IIP3 rows (iip3_lg, iip3_r3) are judged on the model at every corner.
The model bench fits each block at the corner, runs two tones 10 MHz apart at 500 MHz at two powers
about 6 dB apart in each range, checks that each third-order product rises 2.7 to 3.3 dB for each
dB of its neighbouring tone, and gives the IIP3 from the lower power. The transistor two-tone on
the extracted cells, outside sign-off (``make twotone``), runs both ranges, goes through the same
measurement and is recorded beside it:

.. include:: twotone.rst

Model
-----

The Verilog-A model (model/lna.va, compiled by OpenVAF) has the pins of the lna and holds, for
each range, the input admittance, the CG path as a cubic current drawn from the input into the CG
drain, the CS path as a cubic of its gate swing behind the coupling, the two drain nodes, the
drains' feedback on the input (a conductance and a capacitance from the CG drain, a capacitance
from the CS drain), one cubic for each follower with its output node, and noise sources at the
input, between the input and the CG drain, at each drain and at each output. The CS drain and the followers also carry a
flicker part. Each range has its own set of parameters, and hg and lo select one by the code
table above. The
model bench (lna/model.py) fits them at each corner to block runs through the corner's own
netlist, never to the whole circuit's gain:

- The CG curvature comes from a DC sweep of the input (source current and CG drain), the CS
  curvature from a DC sweep of its gate bias source, and each follower's from a DC sweep of
  lna_sf with its real sinks.
- The linear terms, the drain and output admittances and the coupling come from AC runs of the
  same blocks at 500 MHz, with test currents at the drains and outputs.
- The noise sources come from .noise runs of the core with the input held and through 50 ohm,
  and of the followers with their gates held, at 500 MHz, and for the CS drain and the followers
  also at 100 MHz, which sets their flicker parts.

The bench then runs the model and the whole transistor circuit in the three ranges and prints the
absolute gain difference at 500 MHz, which the rows model_gain_hg, model_gain_lg and model_gain_r3
hold to 0.5 dB, the larger gain difference at 0.1 and 1 GHz (model_gain_edges_hg, _lg and _r3,
0.5 dB) and the S11 difference at 1 GHz (model_s11_hg, _lg and _r3, 1 dB). In high gain the
model's gain at the band edges is the least close, since each drain carries an open load segment
whose conductance rises with frequency and the model holds one admittance per drain, fitted at
500 MHz. The noise figures of the model against the transistors are in the results above.

Layout
------

Each cell is drawn in Magic by its own script in layout/ with the kit's device generators, from
the sizes in its netlist. DRC (Magic and KLayout) is clean and LVS matches in the sign-off run of
each cell's configuration, whose area and wiring capacitance are in the last table of the results
above. The wiring capacitance is signoff's wiring_fF figure of the extraction. The cells are not yet placed
and wired together, so the wiring between them is in no figure of this datasheet.

.. image:: lna_core_layout.png

lna_core: M1 and M2 with dummies at each end, the row of load units (each load's segments
interleaved in a block of their own, the CG load's left and the CS load's right), and the static
gate and the range switches in one n-well.

.. image:: lna_tail_layout.png

lna_tail: the tail's single fingers with dummies, its degeneration, the gate filter and the CG gate
decoupling.

.. image:: lna_cscoup_layout.png

lna_cscoup: Cc as four MIM units with the bottom plate on g2, and Rb.

.. image:: lna_sf_layout.png

lna_sf: the two followers over their sinks and degeneration units, mirrored about one axis so that
outp and outn see the same wiring.

.. image:: lna_bias_layout.png

lna_bias: one row of single-finger devices (the beta multiplier's pair and mirrors interleaved with
dummies, start-up and enable beside them) under the metal 2 buses, with the MIM filters and the
resistors above.
