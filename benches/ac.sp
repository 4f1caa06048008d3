* lna ac: gain, flatness, S11, range steps and path gains in every code
.include ../spice/lna.spice
.include fixture.spice
.include probes.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
ven en_drive 0 {vdd}
vhg hg_drive 0 {vdd}
vlo lo_drive 0 0

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT, HIGH GAIN
op
let vx_v = v(in)
let vds1_v = v(xdut.cgo) - v(in)
let tail_margin_v = @m.xtailfinger.msky130_fd_pr__nfet_01v8[vds] - @m.xtailfinger.msky130_fd_pr__nfet_01v8[vdsat]
print vx_v vds1_v tail_margin_v
let supply = v(vdd)
set supply = "$&supply"

* HIGH GAIN
ac dec 100 10meg 10g
let vport = v(port)
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let vcgo = v(xdut.cgo)
let vcso = v(xdut.cso)
wrdata ac_hg.dat vport vin voutp voutn vcgo vcso

* LOW GAIN
alter vhg dc=0
ac dec 100 10meg 10g
let vport = v(port)
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let vcgo = v(xdut.cgo)
let vcso = v(xdut.cso)
wrdata ac_lg.dat vport vin voutp voutn vcgo vcso

* OPERATING POINT, THIRD RANGE
alter vlo dc=$supply
op
let idd_r3_ma = -1000 * i(vdd)
print idd_r3_ma

* THIRD RANGE
ac dec 100 10meg 10g
let vport = v(port)
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let vcgo = v(xdut.cgo)
let vcso = v(xdut.cso)
wrdata ac_r3.dat vport vin voutp voutn vcgo vcso

* HIGH GAIN WITH LO HIGH
alter vhg dc=$supply
ac dec 100 10meg 10g
let vport = v(port)
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let vcgo = v(xdut.cgo)
let vcso = v(xdut.cso)
wrdata ac_hglo.dat vport vin voutp voutn vcgo vcso
.endc
.end
