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

The operating points of the final noise runs (CI run of commit 42df60f, schematic) put the tail's
VDS only 25 mV above its VDSAT at ff_hot_lowvdd (0.207 against 0.182 V), where the first cut of
the tail had kept 50 mV at every corner. VX sits near 0.57 V there while the degeneration
drops 0.36 V at 2.4 mA. Every row still holds at that corner, but the margin is thin and is to be
widened before the corners close, for example by a smaller degeneration drop or a lower tail
VDSAT.
