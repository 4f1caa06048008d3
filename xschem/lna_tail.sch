v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 0 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -300 0 1 {name=p3 lab=in}
C {devices/iopin.sym} 880 -200 0 0 {name=p4 lab=g1}
C {devices/ipin.sym} -200 -200 0 0 {name=p5 lab=vbtail}
C {devices/ipin.sym} 560 -200 0 0 {name=p6 lab=vbcg}
T {vdd is a port only: every device here returns to vss.} -140 -450 0 0 0.25 0.25 {}

T {CG TAIL} 160 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Mtail[69:0] L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {70 single fingers, each a copy of Mtailunit in lna_bias, 1.78 mA at tt.
The tail's noise falls with the drop across Rdeg, so L = 0.25 keeps VDSAT low
and leaves 0.22 V for Rdeg. At gm/ID 12 the tail has 0.25 V above VDSAT at tt,
and about 0.15 V at ff_hot_lowvdd, where the CG replica's mirror loses current.} -200 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 320 -80 0 0 {name=Rdeg
W=5.73
L=0.91
model=res_high_po
spiceprefix=X
mult=1}
T {124 ohm, 0.22 V at 1.78 mA.} -200 320 0 0 0.25 0.25 {}

T {GATE FILTER} -200 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 3 0 {name=Rfilter
W=1.41
L=33.53
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -140 0 0 {name=Cfilter
W=35.21
L=35.21
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {8 kohm and 2.5 pF. The reference diode adds about 10 kohm in
series, which sets most of the filtering of its own noise at 100 MHz.
The 25 uA reference charges it after en rises, so it is kept small.} -200 40 0 0 0.25 0.25 {}

T {CG GATE} 560 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 680 -200 3 0 {name=Rgate
W=5.73
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -140 0 0 {name=Cgate
W=35.2
L=35.2
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {2.5 pF: 640 ohm at 100 MHz against Cgs1 near 0.1 pF. It charges through the
12 kohm of the vbcg replica, and the input follows g1 while it does, so a larger
Cgate lifts the CS gate through Cc and delays the enable. Noise on g1 acts as
M1's own and cancels with it.} 560 40 0 0 0.25 0.25 {}

N -200 -300 220 -300 {}
N 220 -230 220 -300 {}
N -200 0 780 0 {}
N -200 -200 -30 -200 {}
N 30 -200 60 -200 {}
N 60 -200 100 -200 {}
N 100 -200 180 -200 {}
N 100 -200 100 -170 {}
N 100 -110 100 0 {}
N 0 -180 0 0 {}
N 220 -170 220 -140 {}
N 220 -140 270 -140 {}
N 270 -140 320 -140 {}
N 320 -140 320 -110 {}
N 320 -50 320 0 {}
N 300 -80 260 -80 {}
N 220 -200 260 -200 {}
N 260 -200 260 0 {}
N 560 -200 650 -200 {}
N 710 -200 780 -200 {}
N 780 -200 880 -200 {}
N 780 -200 780 -170 {}
N 780 -110 780 0 {}
N 680 -180 680 0 {}
C {devices/lab_pin.sym} 270 -140 0 0 {name=l1 sig_type=std_logic lab=tail_src}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l2 sig_type=std_logic lab=tail_gate}
