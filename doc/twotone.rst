.. list-table:: IIP3 at 500 MHz, two tones 10 MHz apart, low gain and third range
   :header-rows: 1

   * - Range
     - Corner
     - Model, dBm
     - Transistors, dBm
     - Transistors less model, dB
     - Transistor IM3 slope
   * - low gain
     - tt
     - 4.91
     - 5.99
     - 1.07
     - 3.05
   * - low gain
     - ss_cold
     - 0.06
     - 0.82
     - 0.76
     - 3.04
   * - low gain
     - ss_hot
     - 5.04
     - 5.88
     - 0.84
     - 3.05
   * - low gain
     - ff_hot
     - 10.05
     - 11.52
     - 1.47
     - 2.90
   * - low gain
     - ff_hot_lowvdd
     - 9.03
     - 10.36
     - 1.33
     - 2.90
   * - third range
     - tt
     - 3.19
     - 3.85
     - 0.67
     - 3.03
   * - third range
     - ss_cold
     - -1.25
     - -0.70
     - 0.55
     - 3.03
   * - third range
     - ss_hot
     - 3.09
     - 3.68
     - 0.59
     - 3.02
   * - third range
     - ff_hot
     - 7.58
     - 8.51
     - 0.92
     - 3.04
   * - third range
     - ff_hot_lowvdd
     - 6.23
     - 7.11
     - 0.88
     - 3.03

The model column is the iip3_lg and iip3_r3 rows of the sign-off run named in the results above
(-30 and -24 dBm a tone), ``make test`` on the tree of commit 37b96f6. The transistor column is one
``make twotone`` run on the same tree (build/twotone, not committed, every cell extracted, -30 and
-25 dBm a tone, a 100 ns window after 400 ns of settling, 20 ps steps); each range's pair of
transients restarts the tones at its own operating point. Its four transients took about 23
minutes at each corner, five corners at once. The step size carries about 0.1 dB: the tt figure
read 0.12 dB higher with 80 ps steps in the window, in an earlier run with the core alone
extracted.

The model is the lower of the two at every corner and in both ranges, so both rows are judged on
the conservative side. The third range sits 0.55 to 0.92 dB under the transistors, closer than low
gain's 0.76 to 1.47 dB. Since the third segment was added and the core redrawn for capacitance, the
low-gain transistor figures are 0.11 to 0.31 dB higher than in the run of commit 6b383a2 (5.70 / 0.71 / 5.57 / 11.31 /
10.10 dBm at tt / ss_cold / ss_hot / ff_hot / ff_hot_lowvdd), and the model's 0.04 to 0.12 dB
higher than in the run of commit 94563be.

The third range's IIP3 is 1.3 to 2.8 dB under low gain's on the model and 1.5 to 3.3 dB on the
transistors, although its loads are smaller. A model run at tt, outside any configuration, on the
card fitted in the sign-off run of commit 6d17de1, swapped the third range's curvature
coefficients for low gain's one group at a time: all of them together raise its IIP3 from 3.19 to
4.73 dBm (low gain 4.91 dBm), the CS path's alone to 4.10 dBm, the CG path's alone to 3.74 dBm,
the followers' alone to 3.20 dBm. So the shortfall comes from the CG and CS devices' curvature at
drains about 0.1 V higher (the CS drain at 1.70 V against 1.60 V at tt), not from the loads or the
followers.

At ff_hot low gain differs most (1.47 dB). An earlier run, with the core alone extracted and the
model's cubics fitted to fifth order, differed by 2.07 dB there, and we looked for the cause on
that circuit:

- The fit windows and orders are not it. With every window cut to three quarters, the model's IIP3
  moved by at most 0.07 dB at any corner, and a third-order fit over the same windows fails the
  smoothness check on the CG drain sweep at every corner.
- The CS device's transconductance rises 3 % from DC to 500 MHz in low gain. Scaling the CS
  curvature with it moved the model by under 0.1 dB at tt and ff_hot.
- The bias lines carry part of it. Holding g1, vbcs, vbsf, vbtail and vbcg with 1 uF ideal
  capacitors in a copy of the top level (transistor two-tone at ff_hot, not part of any
  configuration) lowered the transistors' IIP3 by 0.49 dB to 10.89 dBm and raised the low-gain
  gain by 0.25 dB. So the second-order products at 10 MHz that these lines carry back into the
  gates partly cancel the third-order ones in the circuit, while the model holds the lines ideal.
- That leaves about 1.6 dB at ff_hot, which we put down to the nonlinear junction and gate
  capacitances that the model's cubics, fitted to DC sweeps, leave out. No run separated this part.
