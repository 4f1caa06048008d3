* lna model in the bench fixture: gain and noise in each range, two-tones in low gain and the third range
.include setup.spice
.include model_card.spice
.include fixture.spice

.subckt lna vdd vss in en hg lo outp outn
nmodel vdd vss in en hg lo outp outn lna_fitted
.ends lna

vdd vdd 0 {vdd}
vtone1 src tone2 dc 0 ac 1 sin(0 0 500meg)
vtone2 tone2 0 dc 0 sin(0 0 510meg)
ven en_drive 0 {vdd}
vhg hg_drive 0 {vdd}
vlo lo_drive 0 0

.control
set wr_singlescale
set wr_vecnames

* HIGH GAIN
* S11 is read at the port, ahead of the DC block, against the source's EMF of 1 V.
op
let supply = v(vdd)
set supply = "$&supply"
ac lin 1 100meg 100meg
let gain_db = vdb(outp, outn) - vdb(in)
let s11_db = db(2 * v(port) - 1)
print gain_db s11_db > ac_hg_100m.txt
ac lin 1 500meg 500meg
let gain_db = vdb(outp, outn) - vdb(in)
let s11_db = db(2 * v(port) - 1)
print gain_db s11_db > ac_hg_500m.txt
ac lin 1 1g 1g
let gain_db = vdb(outp, outn) - vdb(in)
let s11_db = db(2 * v(port) - 1)
print gain_db s11_db > ac_hg_1g.txt
noise v(outp, outn) vtone1 lin 1 100meg 100meg
print onoise_spectrum inoise_spectrum > noise_hg_100m.txt
noise v(outp, outn) vtone1 lin 1 500meg 500meg
print onoise_spectrum inoise_spectrum > noise_hg_500m.txt
noise v(outp, outn) vtone1 lin 1 1g 1g
print onoise_spectrum inoise_spectrum > noise_hg_1g.txt

* LOW GAIN
alter vhg dc=0
op
ac lin 1 100meg 100meg
let gain_db = vdb(outp, outn) - vdb(in)
let s11_db = db(2 * v(port) - 1)
print gain_db s11_db > ac_lg_100m.txt
ac lin 1 500meg 500meg
let gain_db = vdb(outp, outn) - vdb(in)
let s11_db = db(2 * v(port) - 1)
print gain_db s11_db > ac_lg_500m.txt
ac lin 1 1g 1g
let gain_db = vdb(outp, outn) - vdb(in)
let s11_db = db(2 * v(port) - 1)
print gain_db s11_db > ac_lg_1g.txt
noise v(outp, outn) vtone1 lin 1 100meg 100meg
print onoise_spectrum inoise_spectrum > noise_lg_100m.txt
noise v(outp, outn) vtone1 lin 1 500meg 500meg
print onoise_spectrum inoise_spectrum > noise_lg_500m.txt
noise v(outp, outn) vtone1 lin 1 1g 1g
print onoise_spectrum inoise_spectrum > noise_lg_1g.txt

* TWO TONES, LOW GAIN, TWO POWERS
* The DC block and the CS coupling settle for 400 ns, about seven time constants. The last 100 ns hold
* 50 and 51 periods, put on a uniform grid so that the window ends on a whole period.
alter @vtone1[sin] = [ 0 $&tone_low 500meg ]
alter @vtone2[sin] = [ 0 $&tone_low 510meg ]
tran 20p 500n 400n 20p
linearize v(src) v(in) v(outp) v(outn)
let v_src = v(src)
let v_in = v(in)
let v_out = v(outp) - v(outn)
wrdata twotone_low.dat v_src v_in v_out
alter @vtone1[sin] = [ 0 $&tone_high 500meg ]
alter @vtone2[sin] = [ 0 $&tone_high 510meg ]
tran 20p 500n 400n 20p
linearize v(src) v(in) v(outp) v(outn)
let v_src = v(src)
let v_in = v(in)
let v_out = v(outp) - v(outn)
wrdata twotone_high.dat v_src v_in v_out

* THIRD RANGE
alter vlo dc=$supply
op
ac lin 1 100meg 100meg
let gain_db = vdb(outp, outn) - vdb(in)
let s11_db = db(2 * v(port) - 1)
print gain_db s11_db > ac_r3_100m.txt
ac lin 1 500meg 500meg
let gain_db = vdb(outp, outn) - vdb(in)
let s11_db = db(2 * v(port) - 1)
print gain_db s11_db > ac_r3_500m.txt
ac lin 1 1g 1g
let gain_db = vdb(outp, outn) - vdb(in)
let s11_db = db(2 * v(port) - 1)
print gain_db s11_db > ac_r3_1g.txt
noise v(outp, outn) vtone1 lin 1 100meg 100meg
print onoise_spectrum inoise_spectrum > noise_r3_100m.txt
noise v(outp, outn) vtone1 lin 1 500meg 500meg
print onoise_spectrum inoise_spectrum > noise_r3_500m.txt
noise v(outp, outn) vtone1 lin 1 1g 1g
print onoise_spectrum inoise_spectrum > noise_r3_1g.txt

* TWO TONES, THIRD RANGE, THE SAME TWO POWERS
* Written to their own folder under the low-gain names, for the same measurement.
alter @vtone1[sin] = [ 0 $&tone_low 500meg ]
alter @vtone2[sin] = [ 0 $&tone_low 510meg ]
tran 20p 500n 400n 20p
linearize v(src) v(in) v(outp) v(outn)
let v_src = v(src)
let v_in = v(in)
let v_out = v(outp) - v(outn)
wrdata twotone_r3/twotone_low.dat v_src v_in v_out
alter @vtone1[sin] = [ 0 $&tone_high 500meg ]
alter @vtone2[sin] = [ 0 $&tone_high 510meg ]
tran 20p 500n 400n 20p
linearize v(src) v(in) v(outp) v(outn)
let v_src = v(src)
let v_in = v(in)
let v_out = v(outp) - v(outn)
wrdata twotone_r3/twotone_high.dat v_src v_in v_out
.endc
.end
