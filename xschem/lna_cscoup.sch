v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -130 0 0 {name=p2 lab=g2}
C {devices/ipin.sym} -400 -100 0 0 {name=p3 lab=vbcs}
C {devices/iopin.sym} -400 -70 0 0 {name=p4 lab=vss}
T {Cc = 4 x 2.5 pF: eta 0.97 against Cg2; bottom plate on in, where the source drives it} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC[3:0] model=cap_mim_m3_1 W=35.21 L=35.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=g2}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=in}
T {Rb = 5.6 kohm: g2 recovers through Rb (Cc + Cg2) after en rises, and Rb's noise through Cc counts at 0.1 GHz} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RB W=1 L=16.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l3 lab=g2}
C {devices/lab_pin.sym} 0 230 0 1 {name=l4 lab=vbcs}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=vss}
