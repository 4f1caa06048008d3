* lna range change: hg falls with lo high, from high gain to the third range, with a 500 MHz tone on
.include ../spice/lna.spice
.include fixture.spice

vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 20n 0 21n {vdd})
vhg hg_drive 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vlo lo_drive 0 {vdd}

* TONE
* -30 dBm available at 500 MHz from 1.3 us to the end. The sine starts at zero, so the DC block sees
* no step of its own.
vtone src 0 dc 0 sin(0 20m 500meg 1.3u)

.control
set wr_singlescale
set wr_vecnames
save v(in) v(outp) v(outn) v(hg) v(lo)

* DC BLOCK OF 470 PF
tran 100p 2.5u 0 100p
let v_in = v(in)
let v_outp = v(outp)
let v_outn = v(outn)
let v_hg = v(hg)
let v_lo = v(lo)
wrdata rangechange_470p.dat v_in v_outp v_outn v_hg v_lo

* DC BLOCK OF 1 NF
alterparam dc_block = 1n
reset
tran 100p 2.5u 0 100p
let v_in = v(in)
let v_outp = v(outp)
let v_outn = v(outn)
let v_hg = v(hg)
let v_lo = v(lo)
wrdata rangechange_1n.dat v_in v_outp v_outn v_hg v_lo
.endc
.end
