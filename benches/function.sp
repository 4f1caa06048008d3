* lna function: the whole circuit from en low amplifies a 500 MHz tone in each of the four codes
.include ../spice/lna.spice
.include fixture.spice

vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 20n 0 21n {vdd})

* CODES
* high gain, high gain with lo high, the third range (hg falls with lo high, the largest step of the
* outputs' DC), low gain
vhg hg_drive 0 pwl(0 {vdd} 1.4u {vdd} 1.401u 0)
vlo lo_drive 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.7u {vdd} 1.701u 0)

* TONE
* -30 dBm available at 500 MHz, on only from 10 ns ahead of each 20 ns window that ends at a control
* edge, and from 1.97 us to the end for the last code. Each sine starts at zero, and the next one cancels
* it after exactly 20 periods, so the DC block sees no step. Elsewhere the solver takes long steps.
vtonehg src tone1 dc 0 sin(0 20m 500meg 1.27u)
vtonehgoff tone1 tone2 dc 0 sin(0 -20m 500meg 1.31u)
vtonehglo tone2 tone3 dc 0 sin(0 20m 500meg 1.37u)
vtonehglooff tone3 tone4 dc 0 sin(0 -20m 500meg 1.41u)
vtoner3 tone4 tone5 dc 0 sin(0 20m 500meg 1.67u)
vtoner3off tone5 tone6 dc 0 sin(0 -20m 500meg 1.71u)
vtonelg tone6 0 dc 0 sin(0 20m 500meg 1.97u)

* TIME POINTS
* With no step cap the solver steps over whole periods of a sine source. These pulse trains drive
* nothing, and their corners force a time point every 100 ps while the tone is on. The pulse width must
* not be zero, or ngspice drops the later corners.
vpointshg pointshg 0 pulse(0 1 1.27u 100p 100p 100p 400p 100)
vpointshglo pointshglo 0 pulse(0 1 1.37u 100p 100p 100p 400p 100)
vpointsr3 pointsr3 0 pulse(0 1 1.67u 100p 100p 100p 400p 100)
vpointslg pointslg 0 pulse(0 1 1.97u 100p 100p 100p 400p 75)

.control
set wr_singlescale
set wr_vecnames
save v(in) v(outp) v(outn) v(hg) v(lo) v(en)
tran 10n 2u
let v_in = v(in)
let v_outp = v(outp)
let v_outn = v(outn)
let v_hg = v(hg)
let v_lo = v(lo)
let v_en = v(en)
wrdata function.dat v_in v_outp v_outn v_hg v_lo v_en
.endc
.end
