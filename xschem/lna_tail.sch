v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -360 -350 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -360 -320 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -360 -290 0 0 {name=p4 lab=g1}
C {devices/ipin.sym} -360 -260 0 0 {name=p5 lab=vbtail}
C {devices/ipin.sym} -360 -230 0 0 {name=p6 lab=vbcg}
T {vdd is a port only: every device here returns to vss.} -400 -200 0 0 0.25 0.25 {}

T {CG TAIL} -20 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -300 0 0 {name=Mtail[69:1] L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -300 0 0 {name=Mtail0 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -330 0 0 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l19 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l20 sig_type=std_logic lab=tail_source}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -330 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l2 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 60 -270 0 0 {name=l3 sig_type=std_logic lab=tail_source}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {70 single fingers, each a copy of Mtailunit in lna_bias, 1.78 mA at tt.
Finger 0 is placed on its own because ngspice can't name a device inside a
vectored instance, and the ac bench reads the tail's VDSAT from it.
The tail's noise falls with the drop across Rdeg, so L = 0.25 keeps VDSAT low
and leaves 0.24 V for Rdeg. At gm/ID 12 the tail has 0.23 V above VDSAT at tt,
and about 0.13 V at ff_hot_lowvdd, where the CG replica's mirror loses current.} 120 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 60 -180 0 0 {name=Rdeg
W=7.9
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -210 0 0 {name=l5 sig_type=std_logic lab=tail_source}
C {devices/lab_pin.sym} 60 -150 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -180 0 0 {name=l7 sig_type=std_logic lab=vss}
T {135 ohm, 0.24 V at 1.78 mA.} 120 -200 0 0 0.25 0.25 {}

T {GATE FILTER} -20 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 60 0 0 0 {name=Rfilter
W=1
L=23.46
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l8 sig_type=std_logic lab=vbtail}
C {devices/lab_pin.sym} 60 30 0 0 {name=l9 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 40 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cfilter
W=35.21
L=35.21
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l11 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 200 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {8 kohm and 2.5 pF. The reference diode adds about 10 kohm in
series, which sets most of the filtering of its own noise at 100 MHz.
The 25 uA reference charges it after en rises, so it is kept small.} 260 -20 0 0 0.25 0.25 {}

T {CG GATE} -20 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 60 200 0 0 {name=Rgate
W=10
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 170 0 0 {name=l13 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 60 230 0 0 {name=l14 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 40 200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=Cgate
W=35.2
L=35.2
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l16 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 200 230 0 0 {name=l17 sig_type=std_logic lab=vss}
T {2.5 pF: 640 ohm at 100 MHz against Cgs1 near 0.1 pF. It charges through the
12 kohm of the vbcg replica, and the input follows g1 while it does, so a larger
Cgate lifts the CS gate through Cc and delays the enable. Noise on g1 acts as
M1's own and cancels with it.} 260 180 0 0 0.25 0.25 {}
