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
T {MSWP and MSWN sized with their drain capacitance, which hangs on cgo and cso in high gain} 180 -740 0 0 0.25 0.25 {}
C {devices/iopin.sym} -40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 0 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 100 -240 0 0 {name=p3 lab=in}
C {devices/ipin.sym} 100 -300 0 0 {name=p4 lab=g1}
C {devices/ipin.sym} 700 -300 0 0 {name=p5 lab=g2}
C {devices/opin.sym} 100 -370 0 1 {name=p6 lab=cgo}
C {devices/opin.sym} 700 -370 0 1 {name=p7 lab=cso}
C {devices/ipin.sym} -40 -640 0 0 {name=p8 lab=hg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -300 0 0 {name=M1[37:0] L=0.18 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -520 0 0 {name=MSWP[69:0] L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -440 0 0 {name=RAP[3:0] L=7.62 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -440 0 1 {name=RBP[5:0] L=7.62 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 400 -480 0 1 {name=l0 lab=swp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -300 0 0 {name=M2[170:0] L=0.18 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -520 0 0 {name=MSWN[199:0] L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
T {THIRD RANGE} 1300 -720 0 0 0.4 0.4 {}
T {hg OR NOT lo on the third switches, so only hg = 0, lo = 1 closes them} 1300 -690 0 0 0.25 0.25 {}
T {RC units from the sizing: the third step near 6 dB with the paths matched in all three ranges} 1300 -670 0 0 0.25 0.25 {}
T {Third switches near a third of RC, the least drain capacitance for the segment, sized hot} 1300 -650 0 0 0.25 0.25 {}
T {Gate devices at minimum size: they drive only the third switches' gates} 1700 -690 0 0 0.25 0.25 {}
C {devices/ipin.sym} -40 -680 0 0 {name=p9 lab=lo}
N -40 -680 -10 -680 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1340 -440 0 0 {name=RCP[13:0] L=7.62 model=res_high_po_2p85 spiceprefix=X mult=1}
N 1340 -470 1340 -500 {}
C {devices/lab_wire.sym} 1340 -500 0 0 {name=l2001 sig_type=std_logic lab=swcp}
N 1340 -410 1340 -380 {}
C {devices/lab_wire.sym} 1340 -380 0 0 {name=l2002 sig_type=std_logic lab=cgo}
N 1320 -440 1290 -440 {}
C {devices/lab_wire.sym} 1290 -440 0 0 {name=l2003 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -560 0 0 {name=MSWCP[44:0] L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1340 -590 1340 -620 {}
C {devices/lab_wire.sym} 1340 -620 0 0 {name=l2004 sig_type=std_logic lab=vdd}
N 1340 -530 1340 -500 {}
N 1300 -560 1270 -560 {}
C {devices/lab_wire.sym} 1270 -560 0 0 {name=l2006 sig_type=std_logic lab=g3}
N 1340 -560 1370 -560 {}
C {devices/lab_wire.sym} 1370 -560 0 0 {name=l2007 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -440 0 0 {name=RCN[51:0] L=7.62 model=res_high_po_2p85 spiceprefix=X mult=1}
N 1540 -470 1540 -500 {}
C {devices/lab_wire.sym} 1540 -500 0 0 {name=l2008 sig_type=std_logic lab=swcn}
N 1540 -410 1540 -380 {}
C {devices/lab_wire.sym} 1540 -380 0 0 {name=l2009 sig_type=std_logic lab=cso}
N 1520 -440 1490 -440 {}
C {devices/lab_wire.sym} 1490 -440 0 0 {name=l2010 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -560 0 0 {name=MSWCN[99:0] L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1540 -590 1540 -620 {}
C {devices/lab_wire.sym} 1540 -620 0 0 {name=l2011 sig_type=std_logic lab=vdd}
N 1540 -530 1540 -500 {}
N 1500 -560 1470 -560 {}
C {devices/lab_wire.sym} 1470 -560 0 0 {name=l2013 sig_type=std_logic lab=g3}
N 1540 -560 1570 -560 {}
C {devices/lab_wire.sym} 1570 -560 0 0 {name=l2014 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -560 0 0 {name=MGIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1740 -590 1740 -620 {}
C {devices/lab_wire.sym} 1740 -620 0 0 {name=l2015 sig_type=std_logic lab=vdd}
N 1740 -530 1740 -500 {}
C {devices/lab_wire.sym} 1740 -500 0 0 {name=l2016 sig_type=std_logic lab=hgb}
N 1700 -560 1670 -560 {}
C {devices/lab_wire.sym} 1670 -560 0 0 {name=l2017 sig_type=std_logic lab=hg}
N 1740 -560 1770 -560 {}
C {devices/lab_wire.sym} 1770 -560 0 0 {name=l2018 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -400 0 0 {name=MGIN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1740 -430 1740 -460 {}
C {devices/lab_wire.sym} 1740 -460 0 0 {name=l2019 sig_type=std_logic lab=hgb}
N 1740 -370 1740 -340 {}
C {devices/lab_wire.sym} 1740 -340 0 0 {name=l2020 sig_type=std_logic lab=vss}
N 1700 -400 1670 -400 {}
C {devices/lab_wire.sym} 1670 -400 0 0 {name=l2021 sig_type=std_logic lab=hg}
N 1740 -400 1770 -400 {}
C {devices/lab_wire.sym} 1770 -400 0 0 {name=l2022 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -560 0 0 {name=MGAP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1940 -590 1940 -620 {}
C {devices/lab_wire.sym} 1940 -620 0 0 {name=l2023 sig_type=std_logic lab=vdd}
N 1940 -530 1940 -500 {}
C {devices/lab_wire.sym} 1940 -500 0 0 {name=l2024 sig_type=std_logic lab=g3}
N 1900 -560 1870 -560 {}
C {devices/lab_wire.sym} 1870 -560 0 0 {name=l2025 sig_type=std_logic lab=hgb}
N 1940 -560 1970 -560 {}
C {devices/lab_wire.sym} 1970 -560 0 0 {name=l2026 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -560 0 0 {name=MGBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2140 -590 2140 -620 {}
C {devices/lab_wire.sym} 2140 -620 0 0 {name=l2027 sig_type=std_logic lab=vdd}
N 2140 -530 2140 -500 {}
C {devices/lab_wire.sym} 2140 -500 0 0 {name=l2028 sig_type=std_logic lab=g3}
N 2100 -560 2070 -560 {}
C {devices/lab_wire.sym} 2070 -560 0 0 {name=l2029 sig_type=std_logic lab=lo}
N 2140 -560 2170 -560 {}
C {devices/lab_wire.sym} 2170 -560 0 0 {name=l2030 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -400 0 0 {name=MGAN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1940 -430 1940 -460 {}
C {devices/lab_wire.sym} 1940 -460 0 0 {name=l2031 sig_type=std_logic lab=g3}
N 1940 -370 1940 -340 {}
C {devices/lab_wire.sym} 1940 -340 0 0 {name=l2032 sig_type=std_logic lab=gx}
N 1900 -400 1870 -400 {}
C {devices/lab_wire.sym} 1870 -400 0 0 {name=l2033 sig_type=std_logic lab=hgb}
N 1940 -400 1970 -400 {}
C {devices/lab_wire.sym} 1970 -400 0 0 {name=l2034 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -240 0 0 {name=MGBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1940 -270 1940 -300 {}
C {devices/lab_wire.sym} 1940 -300 0 0 {name=l2035 sig_type=std_logic lab=gx}
N 1940 -210 1940 -180 {}
C {devices/lab_wire.sym} 1940 -180 0 0 {name=l2036 sig_type=std_logic lab=vss}
N 1900 -240 1870 -240 {}
C {devices/lab_wire.sym} 1870 -240 0 0 {name=l2037 sig_type=std_logic lab=lo}
N 1940 -240 1970 -240 {}
C {devices/lab_wire.sym} 1970 -240 0 0 {name=l2038 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -10 -680 0 1 {name=l2999 sig_type=std_logic lab=lo}
