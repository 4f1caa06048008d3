* lna twotone: low-gain and third-range third-order products of two tones at 500 and 510 MHz, at two input powers
.include ../spice/lna.spice
.include fixture.spice

vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
vhg hg_drive 0 0
vlo lo_drive 0 0

* TONES
* -30 dBm available per tone (20 mV EMF) in the first run, -25 dBm in the second. Both sines start at
* zero from the settled operating point, so only the DC block and the CS coupling have to settle from
* the tone start. The window opens at 400 ns, since one at 200 ns read the IIP3 0.2 dB low at tt.
vtone1 src tone 0 sin(0 20m 500meg)
vtone2 tone 0 0 sin(0 20m 510meg)

* WINDOW START
* The recorded window must hold exactly 50 and 51 periods, but ngspice places no time point on the
* start time of tran. This pulse drives nothing, and its corner puts one at 400 ns.
vwindow window 0 pulse(0 1 400n 10p 10p 1u 2u)

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"
save v(src) v(in) v(outp) v(outn)

* LOWER POWER
* The step is held at 20 ps from the start. The products lie some 70 dB under the tones, and
* 80 ps steps read the IIP3 0.12 dB higher at tt.
tran 20p 500n 400n 20p
let v_src = v(src)
let v_in = v(in)
let v_out = v(outp) - v(outn)
wrdata twotone_low.dat v_src v_in v_out

* HIGHER POWER
alter @vtone1[sin] = [ 0 0.035566 500meg ]
alter @vtone2[sin] = [ 0 0.035566 510meg ]
tran 20p 500n 400n 20p
let v_src = v(src)
let v_in = v(in)
let v_out = v(outp) - v(outn)
wrdata twotone_high.dat v_src v_in v_out

* THIRD RANGE, THE SAME TWO POWERS
* lo high with hg low. The tones restart from zero at the new operating point, with the same window.
alter vlo dc=$supply
alter @vtone1[sin] = [ 0 20m 500meg ]
alter @vtone2[sin] = [ 0 20m 510meg ]
tran 20p 500n 400n 20p
let v_src = v(src)
let v_in = v(in)
let v_out = v(outp) - v(outn)
wrdata twotone_r3_low.dat v_src v_in v_out
alter @vtone1[sin] = [ 0 0.035566 500meg ]
alter @vtone2[sin] = [ 0 0.035566 510meg ]
tran 20p 500n 400n 20p
let v_src = v(src)
let v_in = v(in)
let v_out = v(outp) - v(outn)
wrdata twotone_r3_high.dat v_src v_in v_out
.endc
.end
