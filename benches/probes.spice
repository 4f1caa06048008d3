* Resistor replicas, so the benches read every current from nets that extraction keeps
* Each replica is the kit's device at the drawn geometry, fed a known current near the one it reads,
* at the corner and temperature of the run. A current is then the known one scaled by the ratio of
* the two drops, which holds the resistors' end resistance and voltage coefficient to second order.

* LOAD UNIT, lna_core
* With the switches off in high gain, RAP and RAN carry the whole drain currents of M1 and M2.
.param unit_l=7.62
.param rap_units=4 ran_units=10
.param unit_ma=0.45
iunit 0 unit dc {unit_ma*1e-3}
xunit unit 0 0 sky130_fd_pr__res_high_po_2p85 l={unit_l}
bprobem1 probe_m1 0 v={rap_units*unit_ma*1e-3}*(v(vdd)-v(xdut.cgo))/v(unit)
bprobem2 probe_m2 0 v={ran_units*unit_ma*1e-3}*(v(vdd)-v(xdut.cso))/v(unit)

* TAIL DEGENERATION, lna_tail
.param tail_rdeg_w=5.73 tail_rdeg_l=0.91
.param tail_ma=1.8
itail 0 tail_replica dc {tail_ma*1e-3}
xtail tail_replica 0 0 sky130_fd_pr__res_high_po w={tail_rdeg_w} l={tail_rdeg_l}
bprobetail probe_tail 0 v={tail_ma*1e-3}*v(xdut.xtail.tail_src)/v(tail_replica)
* One tail finger driven at the tail's own gate, source and drain gives its VDSAT. It draws its
* current from the copies, never from the tail, and under mismatch it is a finger of its own draw.
.param tail_l=0.25 finger_w=2.5
etaildrain tail_drain 0 in 0 1
etailgate tail_gate 0 xdut.xtail.tail_gate 0 1
etailsource tail_source 0 xdut.xtail.tail_src 0 1
xtailfinger tail_drain tail_gate tail_source 0 sky130_fd_pr__nfet_01v8 l={tail_l} w={finger_w} nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58

* SINK DEGENERATION, lna_sf
* Each sink's degeneration is sink_rdeg_units parallel units; the replica is one unit at its share.
.param sink_rdeg_w=5.73 sink_rdeg_l=0.92 sink_rdeg_units=2
.param sink_ma=1.6
isink 0 sink_replica dc {sink_ma*1e-3/sink_rdeg_units}
xsink sink_replica 0 0 sky130_fd_pr__res_high_po w={sink_rdeg_w} l={sink_rdeg_l}
bprobesfp probe_sfp 0 v={sink_ma*1e-3}*v(xdut.xsf.sinkp_src)/v(sink_replica)
bprobesfn probe_sfn 0 v={sink_ma*1e-3}*v(xdut.xsf.sinkn_src)/v(sink_replica)

* BETA MULTIPLIER, lna_bias
* Rbeta carries one branch of the core; the PMOS mirror sets the other equal, so the core is twice it.
.param rbeta_w=1.41 rbeta_l=11.87
.param beta_ua=25
ibeta 0 beta_replica dc {beta_ua*1e-6}
xbeta beta_replica 0 0 sky130_fd_pr__res_high_po w={rbeta_w} l={rbeta_l}
bprobecore probe_core 0 v={2*beta_ua*1e-6}*v(xdut.xbias.beta_src)/v(beta_replica)

* START-UP DEVICE, lna_bias
* A copy of Mstart at its own gate (kick) and drain (pgate), source on vss, gives its channel current
* from the voltages alone. A drop across a sense resistor would also carry the charging currents of
* its capacitances, which ring from step to step around zero at the 0.5 uA that the release is judged at.
.param start_l=0.5 start_w=1
estartdrain start_drain 0 xdut.xbias.pgate 0 1
estartgate start_gate 0 xdut.xbias.kick 0 1
xstartcopy start_drain start_gate 0 0 sky130_fd_pr__nfet_01v8 l={start_l} w={start_w} nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
