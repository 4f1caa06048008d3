* Load unit replica, so the benches read the currents of M1 and M2 from nets that extraction keeps
.param unit_l=7.62
.param rap_units=4 ran_units=10
.param unit_ma=0.45

* The unit is the kit's 2.85 um wide res_high_po, as in lna_core. The replica runs at the corner and
* temperature of the run, and its current gives about the drop of a load in high gain, since the unit's
* end resistance moves a little with voltage. With the switches off, each load carries its device's
* whole current.
iunit 0 unit dc {unit_ma*1e-3}
xunit unit 0 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
bprobem1 probe_m1 0 v={rap_units*unit_ma*1e-3}*(v(vdd)-v(xdut.cgo))/v(unit)
bprobem2 probe_m2 0 v={ran_units*unit_ma*1e-3}*(v(vdd)-v(xdut.cso))/v(unit)
