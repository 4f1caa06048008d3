Crossings
=========

Each block's shortest bench (ac, noise, enable, startup, function) was run once, outside CI, at the
four crossings of process, supply, temperature and passives that the five sign-off corners leave out.
The crossings are the corners of ``benches/crossings.toml``, which adds them to the sign-off
configuration, and ``make crossings`` runs them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - res_high_po and MIM
   * - ss_hot_rlow
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_rhigh
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_cold_lowvdd_rhigh
     - ff
     - 1.62 V
     - -40 C
     - high
   * - ss_cold_hivdd
     - ss
     - 1.98 V
     - -40 C
     - high

Results with the third range
----------------------------

This run is ``make crossings`` on the tree of commit 37b96f6, with the third range built and the
core redrawn for capacitance, all five cells extracted from their layouts.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot_rlow
     - ff_cold_rhigh
     - ff_cold_lowvdd_rhigh
     - ss_cold_hivdd
   * - High-gain gain, 500 MHz (dB)
     - at least 14
     - 16.86
     - 19.06
     - 18.28
     - 18.61
   * - High-gain flatness (dB)
     - at most 3
     - 0.99
     - 1.28
     - 1.35
     - 1.49
   * - S11, high gain (dB)
     - at most -10
     - -11.74
     - -11.25
     - -11.50
     - -11.94
   * - S11, low gain (dB)
     - at most -10
     - -13.63
     - -13.15
     - -13.38
     - -13.57
   * - S11, third range (dB)
     - at most -10
     - -14.28
     - -13.95
     - -14.40
     - -14.48
   * - Gain step, high less low (dB)
     - 5 to 7
     - 5.28
     - 5.55
     - 5.52
     - 5.87
   * - Gain step, low less third range (dB)
     - 5 to 7
     - 5.23
     - 5.95
     - 5.72
     - 5.96
   * - Gain with hg and lo both 1, against high gain (dB)
     - at most 0.1
     - 0.00003
     - 0.00004
     - 0.00004
     - 0.00004
   * - NF, high gain, 500 MHz (dB)
     - at most 5.0
     - 4.81
     - 3.02
     - 3.14
     - 3.08
   * - NF, high gain, 100 MHz (dB)
     - at most 5.5
     - 5.17
     - 3.19
     - 3.29
     - 3.25
   * - NF, high gain, 1 GHz (dB)
     - at most 5.5
     - 5.09
     - 3.26
     - 3.43
     - 3.36
   * - NF, low gain, 500 MHz (dB)
     - at most 6.5
     - 6.29
     - 4.05
     - 4.26
     - 4.22
   * - NF, third range, 500 MHz (dB)
     - at most 9.5
     - 8.82
     - 6.27
     - 6.56
     - 6.60
   * - Bias settling (us)
     - at most 1.0
     - 0.30
     - 0.54
     - 0.47
     - 0.46
   * - Supply current, ramp over toggle
     - 0.98 to 1.02
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - Function bench, high gain (dB)
     - at least 14
     - 16.84
     - 19.05
     - 18.27
     - 18.60
   * - Function bench, step low to third range (dB)
     - 5 to 7
     - 5.22
     - 5.90
     - 5.67
     - 5.93
   * - Function bench, hg and lo both 1 against high gain (dB)
     - at most 0.1
     - 0.0001
     - 0.0006
     - 0.0008
     - 0.0008
   * - Supply current, third range (mA)
     - at most 12 at tt only
     - 14.05
     - 8.88
     - 7.66
     - 7.98

Every row of the specification holds at every crossing. Two figures here are printed as missed by
the run's table and bound nothing at these corners: the stretch row (4.81 dB at ss_hot_rlow) and
idd_r3, a row that the specification sets at tt only, which the crossing run judges at each of its
corners since tt is not among them. In the third range the supply current reaches 14.05 mA at
ss_hot_rlow, where the beta multiplier, whose current goes as one over its resistor squared,
sees the low resistors. One run of the supply bench at
ss_hot_rlow on the same tree, outside any configuration
(``signoff sim benches/crossings.toml supply --corner ss_hot_rlow``), gave 12.88 mA in high gain
there, against 10.20 mA at tt. A regulator ahead of the lna has to carry that spread. Since
idd_r3 is printed as missed, ``make crossings`` now ends with an error after its table.

ss_hot_rlow holds every tight margin: high-gain NF at 500 MHz 4.81 dB (0.19 dB inside its
limit), low-gain NF 6.29 dB (0.21 dB), the step from low gain to the third range 5.23 dB (0.23 dB)
and the step from high to low gain 5.28 dB (0.28 dB). Against the run with every cell drawn before
the third range, the low-gain NF there is 0.13 dB lower and the high-to-low step 0.21 dB lower.
Since that run the low-gain switches went from 141 and 395 fingers to 70 and 200, the third
segment was added and the core was redrawn; no run separates these.

Results with every cell drawn
-----------------------------

This run is ``make crossings`` on the tree of commit 6b383a2, with the startup bench integrating by
Gear's method as the next commit has it, and with all five cells extracted from their layouts.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot_rlow
     - ff_cold_rhigh
     - ff_cold_lowvdd_rhigh
     - ss_cold_hivdd
   * - High-gain gain, 500 MHz (dB)
     - at least 14
     - 16.74
     - 18.94
     - 18.16
     - 18.47
   * - High-gain flatness (dB)
     - at most 3
     - 1.15
     - 1.39
     - 1.45
     - 1.60
   * - S11, high gain (dB)
     - at most -10
     - -11.62
     - -11.17
     - -11.41
     - -11.82
   * - S11, low gain (dB)
     - at most -10
     - -13.65
     - -13.21
     - -13.40
     - -13.56
   * - Gain step (dB)
     - 5 to 7
     - 5.49
     - 5.57
     - 5.58
     - 5.91
   * - NF, high gain, 500 MHz (dB)
     - at most 5.0
     - 4.84
     - 3.04
     - 3.16
     - 3.11
   * - NF, high gain, 100 MHz (dB)
     - at most 5.5
     - 5.17
     - 3.19
     - 3.29
     - 3.25
   * - NF, high gain, 1 GHz (dB)
     - at most 5.5
     - 5.18
     - 3.32
     - 3.49
     - 3.43
   * - NF, low gain, 500 MHz (dB)
     - at most 6.5
     - 6.42
     - 4.09
     - 4.31
     - 4.27
   * - Bias settling (us)
     - at most 1.0
     - 0.30
     - 0.54
     - 0.47
     - 0.46
   * - Supply current, ramp over toggle
     - 0.98 to 1.02
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - Function bench, high gain (dB)
     - at least 14
     - 16.72
     - 18.93
     - 18.15
     - 18.46

Every row holds at every crossing. The stretch row reads 4.84 dB at ss_hot_rlow and judges
nothing. ss_hot_rlow stays the noisiest case, and its low-gain NF now has only 0.08 dB of margin,
against 0.17 dB in the run with the core alone drawn. Since that run the tail's degeneration was
lowered to hold its margin under mismatch (design notes, "Tail margin under mismatch") and the
other four cells were drawn, and no run separates the two. This is the first row to watch when the
circuit next changes.

A first run of these crossings with every cell drawn could not judge the startup row at
ss_cold_hivdd: the supply current rang from one time point to the next under the trapezoidal rule,
and the measurement refused a final value that was not flat (design notes, "Crossings with every
block drawn"). The startup bench now integrates by Gear's method.

Results with the core drawn
---------------------------

Both runs are of commit 2b6e715. Each cell gives the schematic figure first (``make crossings
VIEW=--schematic``, lna_core as its schematic without wire loads) and the extracted figure second
(``make crossings``, lna_core extracted from its layout). The other cells are schematic in both.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot_rlow
     - ff_cold_rhigh
     - ff_cold_lowvdd_rhigh
     - ss_cold_hivdd
   * - High-gain gain, 500 MHz (dB)
     - at least 14
     - 16.95 / 16.75
     - 19.21 / 18.95
     - 18.43 / 18.16
     - 18.84 / 18.57
   * - High-gain flatness (dB)
     - at most 3
     - 0.73 / 1.11
     - 0.82 / 1.34
     - 0.88 / 1.40
     - 1.05 / 1.54
   * - S11, high gain (dB)
     - at most -10
     - -12.54 / -11.89
     - -12.15 / -11.54
     - -12.28 / -11.77
     - -12.64 / -12.11
   * - S11, low gain (dB)
     - at most -10
     - -14.82 / -14.03
     - -14.57 / -13.70
     - -14.77 / -13.91
     - -14.79 / -13.98
   * - Gain step (dB)
     - 5 to 7
     - 5.67 / 5.44
     - 5.90 / 5.59
     - 5.91 / 5.60
     - 6.23 / 5.92
   * - NF, high gain, 500 MHz (dB)
     - at most 5.0
     - 4.69 / 4.74
     - 2.94 / 2.98
     - 3.06 / 3.11
     - 3.00 / 3.04
   * - NF, high gain, 100 MHz (dB)
     - at most 5.5
     - 5.10 / 5.10
     - 3.14 / 3.14
     - 3.24 / 3.25
     - 3.18 / 3.19
   * - NF, high gain, 1 GHz (dB)
     - at most 5.5
     - 4.92 / 5.07
     - 3.12 / 3.25
     - 3.27 / 3.43
     - 3.21 / 3.35
   * - NF, low gain, 500 MHz (dB)
     - at most 6.5
     - 6.31 / 6.33
     - 4.03 / 4.05
     - 4.26 / 4.27
     - 4.18 / 4.20
   * - Bias settling (us)
     - at most 1.0
     - 0.27 / 0.26
     - 0.49 / 0.49
     - 0.45 / 0.45
     - 0.44 / 0.44
   * - Supply current, ramp over toggle
     - 0.98 to 1.02
     - 1.00 / 1.00
     - 1.00 / 1.00
     - 1.00 / 1.00
     - 1.00 / 1.00
   * - Function bench, high gain (dB)
     - at least 14
     - 16.92 / 16.73
     - 19.20 / 18.94
     - 18.42 / 18.15
     - 18.83 / 18.56

Every row holds at every crossing in both views. The stretch row (high-gain NF at most 3.8 dB, set
at typical only) is printed by these runs too and reads 4.74 dB at ss_hot_rlow, which judges
nothing. ss_hot_rlow is the noisiest case: the devices are slow and hot while the loads are low, so
the path gains fall (16.75 dB, extracted) while the tail and follower noise stays that of a hot
corner. Its low-gain NF has 0.17 dB of margin, against 0.29 dB at the worst sign-off corner.

An earlier run at the same crossings, on the first single-finger schematic, missed bias settling at
the three cold crossings (1.005 us at ff_cold_rhigh, 1.108 us at ff_cold_lowvdd_rhigh, 1.047 us at
ss_cold_hivdd), with the follower sinks last. The tail and sink reference filters were then reduced
to 2.5 pF (see the design notes), and the runs above settle in 0.49 us at most.

The follower sinks have the least headroom at ss_hot_rlow, where the slow and hot followers drop
their largest VGS. An operating point of that crossing's ac deck
(extracted core, high gain) puts the CS-side sink at VDS 0.235 V against a VDSAT of 0.222 V (one
finger at the same terminal voltages), 13 mV inside saturation, and the CG-side sink about 30 mV inside.
The sizing predicts -0.058 V there and 0.051 V at ff_hot_lowvdd. No row is lost, since the sink's
degeneration keeps its output resistance, but this is the first margin to widen when the followers
are next sized.
