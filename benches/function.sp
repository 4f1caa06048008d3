* lna function: the whole circuit from en low amplifies a 500 MHz tone in high gain, then in low gain
.include ../spice/lna.spice
.include fixture.spice

vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 20n 0 21n {vdd})
vhg hg_drive 0 pwl(0 {vdd} 1.3u {vdd} 1.301u 0)

* TONE
* -30 dBm available at 500 MHz, on only from 10 ns ahead of each 20 ns window: 1.27 to 1.31 us for
* high gain, and from 1.57 us to the end for low gain. Each sine starts at zero, and the second cancels
* the first after exactly 20 periods, so the DC block sees no step. Elsewhere the solver takes long steps.
vtoneon src tone1 dc 0 sin(0 20m 500meg 1.27u)
vtoneoff tone1 tone2 dc 0 sin(0 -20m 500meg 1.31u)
vtonelg tone2 0 dc 0 sin(0 20m 500meg 1.57u)

* TIME POINTS
* With no step cap the solver steps over whole periods of a sine source. These pulse trains drive
* nothing, and their corners force a time point every 100 ps while the tone is on. The pulse width must
* not be zero, or ngspice drops the later corners.
vpointshg pointshg 0 pulse(0 1 1.27u 100p 100p 100p 400p 100)
vpointslg pointslg 0 pulse(0 1 1.57u 100p 100p 100p 400p 75)

.control
set wr_singlescale
set wr_vecnames
save v(in) v(outp) v(outn) v(hg) v(en)
tran 10n 1.6u
let v_in = v(in)
let v_outp = v(outp)
let v_outn = v(outn)
let v_hg = v(hg)
let v_en = v(en)
wrdata function.dat v_in v_outp v_outn v_hg v_en
.endc
.end
