* lna noise: noise figure against a 50 ohm source at 290 K, every range
.include ../spice/lna.spice
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
ven en_drive 0 {vdd}
vhg hg_drive 0 {vdd}
vlo lo_drive 0 0

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"

* HIGH GAIN
noise v(outp,outn) vsrc dec 50 10meg 2g
setplot noise1
wrdata noise_hg.dat onoise_spectrum inoise_spectrum

* LOW GAIN
alter vhg dc=0
noise v(outp,outn) vsrc dec 50 10meg 2g
setplot noise3
wrdata noise_lg.dat onoise_spectrum inoise_spectrum

* THIRD RANGE
alter vlo dc=$supply
noise v(outp,outn) vsrc dec 50 10meg 2g
setplot noise5
wrdata noise_r3.dat onoise_spectrum inoise_spectrum
.endc
.end
