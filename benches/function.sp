* lna function: the whole circuit from en low amplifies a 500 MHz tone in high gain, then in low gain
.include ../spice/lna.spice
.include fixture.spice

* -30 dBm available at 500 MHz; en rises at 20 ns, hg falls at 1.3 us
vdd vdd 0 {vdd}
vsrc src 0 dc 0 sin(0 20m 500meg)
ven en_drive 0 pwl(0 0 20n 0 21n {vdd})
vhg hg_drive 0 pwl(0 {vdd} 1.3u {vdd} 1.301u 0)

.control
set wr_singlescale
set wr_vecnames
save v(in) v(outp) v(outn) v(hg) v(en)
tran 20p 1.6u 0 40p
let v_in = v(in)
let v_outp = v(outp)
let v_outn = v(outn)
let v_hg = v(hg)
let v_en = v(en)
wrdata function.dat v_in v_outp v_outn v_hg v_en
.endc
.end
