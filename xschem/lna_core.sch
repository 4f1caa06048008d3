v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -380 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 -350 0 0 {name=p4 lab=g1}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=g2}
C {devices/opin.sym} -400 -290 0 0 {name=p6 lab=cgo}
C {devices/opin.sym} -400 -260 0 0 {name=p7 lab=cso}
C {devices/ipin.sym} -400 -230 0 0 {name=p8 lab=hg}
T {CG PATH} 0 -480 0 0 0.3 0.3 {}
T {Sizes from python3 -m lna.sizing: the chosen point in lna/prediction.csv} 0 -520 0 0 0.2 0.2 {}
T {Sizing point: gm1/ID1 = 12 for Rin = 50 ohm at 1.77 mA, L = 0.18 with L2} 60 40 0 0 0.2 0.2 {}
T {lvt: VGS1 near 0.75 V keeps g1 under 1.35 V at 1.62 V; its flicker cancels with its channel noise} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.18 W=95 nf=38 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=cgo}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {RA, 0.45 V drop at I1; A1 = 4.9 with ro1} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RAP W=4.18 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l6 lab=cgo}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=vss}
T {RB, 6 dB step with the switch on} 260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RBP W=4.18 L=1.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l8 lab=swp}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l9 lab=cgo}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 lab=vss}
T {Switch at the vdd end keeps its drain off cgo; Rsw under 0.1 RB at ss_cold} 260 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -360 0 0 {name=MSWP L=0.15 W=300 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l12 lab=hg}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l13 lab=swp}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l14 lab=vdd}
T {CS PATH} 600 -480 0 0 0.3 0.3 {}
T {lvt: nfet_01v8 flicker at short L dominates at 0.1 GHz} 660 40 0 0 0.2 0.2 {}
T {ID2/ID1 = 2.3: about 4 mA sets the CS noise term} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=0.18 W=427.5 nf=171 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 lab=cso}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=g2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=vss}
T {RA, A2 = A1 with ro2 and eta} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=RAN W=8.51 L=1.61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l20 lab=cso}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l21 lab=vss}
T {RB, own ratio: I2 follows VDS2 in low gain} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=RBN W=8.51 L=0.42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l22 lab=swn}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l23 lab=cso}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -360 0 0 {name=MSWN L=0.15 W=690 nf=276 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l26 lab=hg}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l27 lab=swn}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l28 lab=vdd}
T {WIRE-LOAD ESTIMATES, removed once drawn} 0 160 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 240 0 0 {name=CW1 m=1 value=30f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 210 0 1 {name=l29 lab=in}
C {devices/lab_pin.sym} 0 270 0 1 {name=l30 lab=vss}
C {devices/capa.sym} 200 240 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 210 0 1 {name=l31 lab=cgo}
C {devices/lab_pin.sym} 200 270 0 1 {name=l32 lab=vss}
C {devices/capa.sym} 400 240 0 0 {name=CW3 m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 400 210 0 1 {name=l33 lab=cso}
C {devices/lab_pin.sym} 400 270 0 1 {name=l34 lab=vss}
C {devices/capa.sym} 600 240 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 210 0 1 {name=l35 lab=g2}
C {devices/lab_pin.sym} 600 270 0 1 {name=l36 lab=vss}
