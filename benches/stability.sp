* lna stability: input reflection and output resistance from 10 MHz to 10 GHz, both ranges
.include ../spice/lna.spice
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
ven en_drive 0 {vdd}
vhg hg_drive 0 {vdd}
vlo lo_drive 0 0
* test currents into each output, off while the port drives
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* HIGH GAIN
ac dec 50 10meg 10g
let vport = v(port)
alter vsrc ac=0
alter ioutp ac=1
ac dec 50 10meg 10g
let zoutp = v(outp)
alter ioutp ac=0
alter ioutn ac=1
ac dec 50 10meg 10g
let zoutn = v(outn)
setplot new
let frequency = ac1.frequency
let vport = ac1.vport
let zoutp = ac2.zoutp
let zoutn = ac3.zoutn
setscale frequency
wrdata stab_hg.dat vport zoutp zoutn

* LOW GAIN
alter vhg dc=0
alter ioutn ac=0
alter vsrc ac=1
ac dec 50 10meg 10g
let vport = v(port)
alter vsrc ac=0
alter ioutp ac=1
ac dec 50 10meg 10g
let zoutp = v(outp)
alter ioutp ac=0
alter ioutn ac=1
ac dec 50 10meg 10g
let zoutn = v(outn)
setplot new
let frequency = ac4.frequency
let vport = ac4.vport
let zoutp = ac5.zoutp
let zoutn = ac6.zoutn
setscale frequency
wrdata stab_lg.dat vport zoutp zoutn
.endc
.end
