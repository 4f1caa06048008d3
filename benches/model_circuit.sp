* lna model check: the whole transistor circuit in its fixture, in each range
.include setup.spice
.include lna_top.spice
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
ven en_drive 0 {vdd}
vhg hg_drive 0 {vdd}
vlo lo_drive 0 0

.control
set wr_singlescale
set wr_vecnames

* HIGH GAIN
* S11 is read at the port, ahead of the DC block, against the source's EMF of 1 V.
op
let vx = v(in)
let vg2 = v(xdut.g2)
let vcgo = v(xdut.cgo)
let vcso = v(xdut.cso)
let voutp = v(outp)
let voutn = v(outn)
print vx vg2 vcgo vcso voutp voutn > op_hg.txt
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
noise v(outp, outn) vsrc lin 1 100meg 100meg
print onoise_spectrum inoise_spectrum > noise_lg_100m.txt
noise v(outp, outn) vsrc lin 1 500meg 500meg
print onoise_spectrum inoise_spectrum > noise_lg_500m.txt
noise v(outp, outn) vsrc lin 1 1g 1g
print onoise_spectrum inoise_spectrum > noise_lg_1g.txt

* THIRD RANGE
alter vlo dc=$supply
op
let vx = v(in)
let vg2 = v(xdut.g2)
let vcgo = v(xdut.cgo)
let vcso = v(xdut.cso)
let voutp = v(outp)
let voutn = v(outn)
print vx vg2 vcgo vcso voutp voutn > op_r3.txt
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
noise v(outp, outn) vsrc lin 1 100meg 100meg
print onoise_spectrum inoise_spectrum > noise_r3_100m.txt
noise v(outp, outn) vsrc lin 1 500meg 500meg
print onoise_spectrum inoise_spectrum > noise_r3_500m.txt
noise v(outp, outn) vsrc lin 1 1g 1g
print onoise_spectrum inoise_spectrum > noise_r3_1g.txt
.endc
.end
