v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -100 0 1 {name=p1 lab=in}
C {devices/opin.sym} 240 -100 0 0 {name=p2 lab=g2}
C {devices/ipin.sym} -160 140 0 0 {name=p3 lab=vbcs}
C {devices/iopin.sym} -160 40 0 1 {name=p4 lab=vss}
T {Cc = 4 x 2.5 pF: eta 0.97 against Cg2. Bottom plate (metal 3) on g2, where extraction shows the smaller loss} -160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 3 0 {name=CC[3:0] model=cap_mim_m3_1 W=35.21 L=35.21 MF=1 spiceprefix=X}
T {Rb = 5.6 kohm: g2 recovers through Rb (Cc + Cg2) after en rises, and Rb's noise through Cc counts at 0.1 GHz} -160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 40 0 0 {name=RB W=1.41 L=23.11 model=res_high_po spiceprefix=X mult=1}
N -160 -100 -30 -100 {}
N 30 -100 120 -100 {}
N 120 -100 240 -100 {}
N 120 -100 120 10 {}
N -160 40 100 40 {}
N -160 140 120 140 {}
N 120 140 120 70 {}
