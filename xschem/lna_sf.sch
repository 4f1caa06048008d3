v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -160 -200 0 0 {name=p3 lab=cgo}
C {devices/ipin.sym} 320 -200 0 0 {name=p4 lab=cso}
C {devices/opin.sym} 160 -120 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 660 -120 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -160 0 0 0 {name=p7 lab=vbsf}
T {FOLLOWERS} -160 -440 0 0 0.3 0.3 {}
T {Follower sizes from python3 -m lna.sizing: the chosen point in lna/prediction.csv} -160 -480 0 0 0.2 0.2 {}
T {lvt at 1.6 mA: follower noise counts four times in low gain; a lower VGS leaves the sink its headroom at ff_hot_lowvdd} -160 -400 0 0 0.2 0.2 {}
T {61 single fingers each: the corner threshold shifts scale with one instance's width, as in the drawn fingers} -160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MSFP[60:0] L=0.18 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=MSFN[60:0] L=0.18 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {SINKS} -160 300 0 0 0.3 0.3 {}
T {79 single fingers, each a copy of Msinkunit in lna_bias, 1.6 mA; 0.1 V across the degeneration} -160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSKP[78:0] L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 120 0 1 {name=RSKP[1:0] W=5.73 L=0.92 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MSKN[78:0] L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 0 {name=l1 lab=vbsf}
C {sky130_fd_pr/res_high_po.sym} 520 120 0 1 {name=RSKN[1:0] W=5.73 L=0.92 model=res_high_po spiceprefix=X mult=1}
N -160 -300 520 -300 {}
N -160 240 600 240 {}
N 20 -230 20 -300 {}
N -160 -200 -20 -200 {}
N 20 -170 20 -120 {}
N 20 -120 20 -30 {}
N 20 -120 100 -120 {}
N 100 -120 160 -120 {}
N -160 0 -20 0 {}
N 20 30 20 60 {}
N 20 60 20 90 {}
N 20 150 20 240 {}
N 20 -200 60 -200 {}
N 60 -200 60 240 {}
N 20 0 60 0 {}
N 40 120 60 120 {}
N 520 -230 520 -300 {}
N 320 -200 480 -200 {}
N 520 -170 520 -120 {}
N 520 -120 520 -30 {}
N 520 -120 600 -120 {}
N 600 -120 660 -120 {}
N 440 0 480 0 {}
N 520 30 520 60 {}
N 520 60 520 90 {}
N 520 150 520 240 {}
N 520 -200 560 -200 {}
N 560 -200 560 240 {}
N 520 0 560 0 {}
N 540 120 560 120 {}
C {devices/lab_pin.sym} 20 60 0 0 {name=l2 sig_type=std_logic lab=sinkp_src}
C {devices/lab_pin.sym} 520 60 0 0 {name=l3 sig_type=std_logic lab=sinkn_src}
