* Three-pole loop of about 45 degrees phase margin, for the loop gain measurement

* gate to mid to drain and back to gate, inverting once; the mid node is not injected
rgate gate 0 10k
cgate gate 0 159p
gforward 0 mid gate 0 1m
rmid mid 0 1k
cmid mid 0 3.55p
gmid 0 drain mid 0 1m
rdrain drain 0 1k
cdrain drain 0 14.2p
gback gate 0 drain 0 10m

igate 0 gate dc 0 ac 0
idrain 0 drain dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter igate ac=1
ac dec 20 1 10g
let vgate = v(gate)
let vdrain = v(drain)
wrdata loop_gate.dat vgate vdrain

alter igate ac=0
alter idrain ac=1
ac dec 20 1 10g
let vgate = v(gate)
let vdrain = v(drain)
wrdata loop_drain.dat vgate vdrain
.endc

.end
