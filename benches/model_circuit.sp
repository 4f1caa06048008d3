* lna model check: the whole transistor circuit in its fixture, both ranges
.include setup.spice
.include lna_top.spice
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
ven en_drive 0 {vdd}
vhg hg_drive 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* HIGH GAIN
op
let vx = v(in)
let vg2 = v(xdut.g2)
let vcgo = v(xdut.cgo)
let vcso = v(xdut.cso)
let voutp = v(outp)
let voutn = v(outn)
print vx vg2 vcgo vcso voutp voutn > op_hg.txt
ac lin 1 $&spot $&spot
let gain_db = vdb(outp, outn) - vdb(in)
print gain_db > gain_hg.txt
noise v(outp, outn) vsrc lin 1 100meg 100meg
print onoise_spectrum inoise_spectrum > noise_hg_100m.txt
noise v(outp, outn) vsrc lin 1 500meg 500meg
print onoise_spectrum inoise_spectrum > noise_hg_500m.txt
noise v(outp, outn) vsrc lin 1 1g 1g
print onoise_spectrum inoise_spectrum > noise_hg_1g.txt

* LOW GAIN
alter vhg dc=0
op
let vx = v(in)
let vg2 = v(xdut.g2)
let vcgo = v(xdut.cgo)
let vcso = v(xdut.cso)
let voutp = v(outp)
let voutn = v(outn)
print vx vg2 vcgo vcso voutp voutn > op_lg.txt
ac lin 1 $&spot $&spot
let gain_db = vdb(outp, outn) - vdb(in)
print gain_db > gain_lg.txt
noise v(outp, outn) vsrc lin 1 100meg 100meg
print onoise_spectrum inoise_spectrum > noise_lg_100m.txt
noise v(outp, outn) vsrc lin 1 500meg 500meg
print onoise_spectrum inoise_spectrum > noise_lg_500m.txt
noise v(outp, outn) vsrc lin 1 1g 1g
print onoise_spectrum inoise_spectrum > noise_lg_1g.txt
.endc
.end
