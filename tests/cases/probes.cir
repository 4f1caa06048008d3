* Known currents through loads of the kit's unit, read back by the benches' load probes

.include kit.spice
.include loads.spice
.temp 85

* RAP and RAN as the core draws them, each fed by a known current
.subckt loads vdd
xrap0 cgo vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xrap1 cgo vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xrap2 cgo vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xrap3 cgo vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xran0 cso vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xran1 cso vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xran2 cso vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xran3 cso vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xran4 cso vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xran5 cso vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xran6 cso vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xran7 cso vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xran8 cso vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
xran9 cso vdd 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
im1 cgo 0 1.7m
im2 cso 0 4.1m
.ends

vdd vdd 0 1.8
xdut vdd loads

.control
set num_threads=1
op
print v(probe_m1) v(probe_m2)
.endc

.end
