.. list-table:: Low-gain IIP3 at 500 MHz, two tones 10 MHz apart
   :header-rows: 1

   * - Corner
     - Model, dBm
     - Transistors, dBm
     - Transistors less model, dB
     - Transistor IM3 slope
   * - tt
     - 4.51
     - 5.82
     - 1.31
     - 3.05
   * - ss_cold
     - -0.05
     - 0.84
     - 0.89
     - 3.04
   * - ss_hot
     - 4.78
     - 5.69
     - 0.91
     - 3.03
   * - ff_hot
     - 9.31
     - 11.38
     - 2.07
     - 3.06
   * - ff_hot_lowvdd
     - 8.28
     - 10.17
     - 1.89
     - 3.05

The model column is the iip3_lg row of the sign-off run named in the results above (-30 and
-24 dBm a tone). The transistor column is one ``make twotone`` run on 2026-12-24 (build/twotone,
lna_core extracted, -30 and -25 dBm a tone, a 100 ns window after 400 ns of settling, 20 ps steps).
It ran from the working tree between commits 10664c9 and 2f42412, whose netlists equal those of
the sign-off run, since only the drawing of the leaf schematics changed. Its step size carries
about 0.1 dB: the tt figure read 0.12 dB higher with 80 ps steps in the window.

The model is the lower of the two at every corner, so the row is judged on the conservative side.
At ff_hot the two differ by 2.07 dB, and we looked for the cause:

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
