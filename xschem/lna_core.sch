v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CG PATH} 180 -720 0 0 0.4 0.4 {}
T {CS PATH} 780 -720 0 0 0.4 0.4 {}
T {Every load is parallel units of one res_high_po_2p85 (W 2.85 um, L 7.62 um)} 180 -780 0 0 0.25 0.25 {}
T {M1, M2 and the switches are single fingers of W 2.5 um, so each corner's threshold shift is the drawn one} 180 -760 0 0 0.25 0.25 {}
C {devices/iopin.sym} -40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 0 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 100 -240 0 0 {name=p3 lab=in}
C {devices/ipin.sym} 100 -300 0 0 {name=p4 lab=g1}
C {devices/ipin.sym} 700 -300 0 0 {name=p5 lab=g2}
C {devices/opin.sym} 100 -370 0 1 {name=p6 lab=cgo}
C {devices/opin.sym} 700 -370 0 1 {name=p7 lab=cso}
C {devices/ipin.sym} -40 -640 0 0 {name=p8 lab=hg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -300 0 0 {name=M1[37:0] L=0.18 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -520 0 0 {name=MSWP[140:0] L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -440 0 0 {name=RAP[3:0] L=7.62 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -440 0 1 {name=RBP[5:0] L=7.62 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 400 -480 0 1 {name=l0 lab=swp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -300 0 0 {name=M2[170:0] L=0.18 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -520 0 0 {name=MSWN[394:0] L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 -440 0 0 {name=RAN[9:0] L=7.62 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 -440 0 1 {name=RBN[17:0] L=7.62 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 1000 -480 0 1 {name=l600 lab=swn}
N -40 -600 1080 -600 {}
N -40 0 1080 0 {}
N -40 -640 920 -640 {}
N 200 -470 200 -600 {}
N 400 -550 400 -600 {}
N 400 -520 440 -520 {}
N 440 -520 440 -600 {}
N 400 -490 400 -470 {}
N 320 -640 320 -520 {}
N 320 -520 360 -520 {}
N 200 -410 200 -330 {}
N 400 -410 400 -370 {}
N 400 -370 200 -370 {}
N 200 -370 100 -370 {}
N 180 -440 60 -440 {}
N 60 -440 60 0 {}
N 420 -440 460 -440 {}
N 460 -440 460 0 {}
N 160 -300 100 -300 {}
N 200 -300 240 -300 {}
N 240 -300 240 0 {}
N 800 -470 800 -600 {}
N 1000 -550 1000 -600 {}
N 1000 -520 1040 -520 {}
N 1040 -520 1040 -600 {}
N 1000 -490 1000 -470 {}
N 920 -640 920 -520 {}
N 920 -520 960 -520 {}
N 800 -410 800 -330 {}
N 1000 -410 1000 -370 {}
N 1000 -370 800 -370 {}
N 800 -370 700 -370 {}
N 780 -440 660 -440 {}
N 660 -440 660 0 {}
N 1020 -440 1060 -440 {}
N 1060 -440 1060 0 {}
N 760 -300 700 -300 {}
N 800 -300 840 -300 {}
N 840 -300 840 0 {}
N 200 -270 200 -240 {}
N 200 -240 100 -240 {}
N 800 -270 800 0 {}
