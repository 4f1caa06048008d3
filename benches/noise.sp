* lna noise: noise figure against a 50 ohm source at 290 K, both ranges
.include ../spice/lna.spice
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
ven en_drive 0 {vdd}
vhg hg_drive 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* HIGH GAIN
noise v(outp,outn) vsrc dec 50 10meg 2g
setplot noise1
wrdata noise_hg.dat onoise_spectrum inoise_spectrum

* LOW GAIN
alter vhg dc=0
noise v(outp,outn) vsrc dec 50 10meg 2g
setplot noise3
wrdata noise_lg.dat onoise_spectrum inoise_spectrum
.endc
.end
