* lna CS reference loop: loop gain and phase margin of the follower around the M2 copy
.include ../spice/lna.spice
.include fixture.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 0
ven en_drive 0 {vdd}
vhg hg_drive 0 {vdd}
vlo lo_drive 0 0

* Test currents into the copy's gate (vbcs) and drain, from outside the cell. Each is off until its own run.
* The loop gain taken from the two runs matches a break at the copy's gate near unity gain. Below about
* 50 kHz it reads up to half of that, since Mfeed's output conductance closes a second path there.
igate 0 xdut.vbcs dc 0 ac 0
idrain 0 xdut.xbias.cs_drain dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* CURRENT INTO THE GATE
alter igate ac=1
ac dec 20 1 10g
let vgate = v(xdut.vbcs)
let vdrain = v(xdut.xbias.cs_drain)
wrdata loop_gate.dat vgate vdrain

* CURRENT INTO THE DRAIN
alter igate ac=0
alter idrain ac=1
ac dec 20 1 10g
let vgate = v(xdut.vbcs)
let vdrain = v(xdut.xbias.cs_drain)
wrdata loop_drain.dat vgate vdrain
.endc
.end
