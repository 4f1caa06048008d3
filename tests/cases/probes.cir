* Known currents through the resistors that the benches' probes read, drawn as the cells draw them

.include kit.spice
.include probes.spice
.temp 85

* RAP and RAN as the core draws them, each fed by a known current
.subckt loads vdd in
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
xtail in tail
xsf sf
xbias bias
.ends

.subckt tail in
xrdeg 0 tail_src 0 sky130_fd_pr__res_high_po w={tail_rdeg_w} l={tail_rdeg_l}
itail 0 tail_src 1.3m
vgate tail_gate 0 0.9
.ends

.subckt sf
xrskp0 0 sinkp_src 0 sky130_fd_pr__res_high_po w={sink_rdeg_w} l={sink_rdeg_l}
xrskp1 0 sinkp_src 0 sky130_fd_pr__res_high_po w={sink_rdeg_w} l={sink_rdeg_l}
xrskn0 0 sinkn_src 0 sky130_fd_pr__res_high_po w={sink_rdeg_w} l={sink_rdeg_l}
xrskn1 0 sinkn_src 0 sky130_fd_pr__res_high_po w={sink_rdeg_w} l={sink_rdeg_l}
isinkp 0 sinkp_src 2.1m
isinkn 0 sinkn_src 1.2m
.ends

.subckt bias
xrbeta 0 beta_src 0 sky130_fd_pr__res_high_po w={rbeta_w} l={rbeta_l}
ibeta 0 beta_src 31u
vpgate pgate 0 1.1
vkick kick 0 0.8
xmstart pgate kick 0 0 sky130_fd_pr__nfet_01v8 l={start_l} w={start_w} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vdd vdd 0 1.8
vin in 0 0.6
xdut vdd in loads

.control
set num_threads=1
op
print v(probe_m1) v(probe_m2) v(probe_tail) v(probe_sfp) v(probe_sfn) v(probe_core)
print @m.xstartcopy.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
print v(xdut.xtail.tail_src)
print @m.xtailfinger.msky130_fd_pr__nfet_01v8[vds] @m.xtailfinger.msky130_fd_pr__nfet_01v8[vgs]
.endc

.end
