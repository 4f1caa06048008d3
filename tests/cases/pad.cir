* 6 dB pi pad between 50 ohm ports, matched (hg and hg with lo high), into 150 ohm (lg) and into 25 ohm (r3)

* The source and load resistors are noiseless, so every output noise is the pad's own.
* The run is at 16.85 C, so the pad sits at 290 K and its noise figure equals its loss.

.subckt pad a b
r1 a 0 150
r2 a b 37.5
r3 b 0 150
.ends

* HIGH GAIN, MATCHED
vhg emfhg 0 dc 0 ac 1
rshg emfhg porthg 50 noisy=0
xhg porthg outhg pad
rlhg outhg 0 50 noisy=0
ecghg cgohg 0 outhg 0 1
ecshg csohg 0 outhg 0 -0.5

* LOW GAIN, INTO 150 OHM
vlg emflg 0 dc 0 ac 1
rslg emflg portlg 50 noisy=0
xlg portlg outlg pad
rllg outlg 0 150 noisy=0
ecglg cgolg 0 outlg 0 1
ecslg csolg 0 outlg 0 -0.5

* THIRD RANGE, INTO 25 OHM
vr3 emfr3 0 dc 0 ac 1
rsr3 emfr3 portr3 50 noisy=0
xr3 portr3 outr3 pad
rlr3 outr3 0 25 noisy=0
ecgr3 cgor3 0 outr3 0 1
ecsr3 csor3 0 outr3 0 -0.5

.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 20 10meg 10g
let vport = v(porthg)
let vin = v(porthg)
let voutp = v(outhg)
let voutn = 0 * v(outhg)
let vcgo = v(cgohg)
let vcso = v(csohg)
wrdata ac_hg.dat vport vin voutp voutn vcgo vcso
let vport = v(portlg)
let vin = v(portlg)
let voutp = v(outlg)
let voutn = 0 * v(outlg)
let vcgo = v(cgolg)
let vcso = v(csolg)
wrdata ac_lg.dat vport vin voutp voutn vcgo vcso
let vport = v(portr3)
let vin = v(portr3)
let voutp = v(outr3)
let voutn = 0 * v(outr3)
let vcgo = v(cgor3)
let vcso = v(csor3)
wrdata ac_r3.dat vport vin voutp voutn vcgo vcso
let vport = v(porthg)
let vin = v(porthg)
let voutp = v(outhg)
let voutn = 0 * v(outhg)
let vcgo = v(cgohg)
let vcso = v(csohg)
wrdata ac_hglo.dat vport vin voutp voutn vcgo vcso

noise v(outhg) vhg dec 20 10meg 10g
setplot noise1
wrdata noise_hg.dat onoise_spectrum inoise_spectrum

noise v(outlg) vlg dec 20 10meg 10g
setplot noise3
wrdata noise_lg.dat onoise_spectrum inoise_spectrum

noise v(outr3) vr3 dec 20 10meg 10g
setplot noise5
wrdata noise_r3.dat onoise_spectrum inoise_spectrum
.endc

.end
