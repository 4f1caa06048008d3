v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=cgo}
C {devices/ipin.sym} -400 -170 0 0 {name=p4 lab=cso}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -110 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=vbsf}
T {FOLLOWERS} 0 -300 0 0 0.3 0.3 {}
T {Follower sizes from python3 -m lna.sizing: the chosen point in lna/prediction.csv} 0 -340 0 0 0.2 0.2 {}
T {lvt at 1.6 mA: follower noise counts four times in low gain; a lower VGS leaves the sink its headroom at ff_hot_lowvdd} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MSFP L=0.18 W=152.5 nf=61 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=cgo}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MSFN L=0.18 W=152.5 nf=61 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=cso}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=vss}
T {SINKS} 0 -60 0 0 0.3 0.3 {}
T {79 single fingers, each a copy of Msinkunit in lna_bias, 1.6 mA; 0.1 V across the degeneration} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSKP[78:0] L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=vbsf}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=skp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 120 0 0 {name=RSKP W=17.15 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l13 lab=skp}
C {devices/lab_pin.sym} 20 150 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 0 120 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSKN[78:0] L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l16 lab=outn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=vbsf}
C {devices/lab_pin.sym} 420 30 0 1 {name=l18 lab=skn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 120 0 0 {name=RSKN W=17.15 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 90 0 1 {name=l20 lab=skn}
C {devices/lab_pin.sym} 420 150 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 400 120 0 0 {name=l22 lab=vss}
T {WIRE-LOAD ESTIMATES, removed once drawn} 0 220 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 300 0 0 {name=CW1 m=1 value=15f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 270 0 1 {name=l23 lab=outp}
C {devices/lab_pin.sym} 0 330 0 1 {name=l24 lab=vss}
C {devices/capa.sym} 200 300 0 0 {name=CW2 m=1 value=15f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 270 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 200 330 0 1 {name=l26 lab=vss}
