.. list-table:: Low-gain IIP3 at 500 MHz, two tones 10 MHz apart
   :header-rows: 1

   * - Corner
     - Model, dBm
     - Transistors, dBm
     - Transistors less model, dB
     - Transistor IM3 slope
   * - tt
     - 4.84
     - 5.70
     - 0.86
     - 3.03
   * - ss_cold
     - 0.02
     - 0.71
     - 0.69
     - 3.03
   * - ss_hot
     - 4.95
     - 5.57
     - 0.62
     - 3.03
   * - ff_hot
     - 9.95
     - 11.31
     - 1.36
     - 3.11
   * - ff_hot_lowvdd
     - 8.91
     - 10.10
     - 1.19
     - 2.91

The model column is the iip3_lg row of the sign-off run named in the results above (-30 and
-24 dBm a tone), ``make test`` on the tree of commit 94563be, whose model carries the drains'
feedback on its input. That feedback raised the model's IIP3 by 0.19 to 0.43 dB at every corner
against the run of commit 6b383a2. The transistor column is one ``make twotone`` run on 2026-12-24 (build/twotone,
every cell extracted, -30 and -25 dBm a tone, a 100 ns window after 400 ns of settling, 20 ps steps),
from the tree of commit 6b383a2 with the startup bench's change of the next commit, which the
two-tone bench does not use. Its step size carries about 0.1 dB: the tt figure read 0.12 dB higher
with 80 ps steps in the window, in an earlier run with the core alone extracted.

The model is the lower of the two at every corner, so the row is judged on the conservative side.
At ff_hot the two differ most (1.36 dB). An earlier run, with the core alone extracted and the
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
