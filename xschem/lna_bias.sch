v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -60 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 30 0 0 {name=p4 lab=vbcg}
C {devices/opin.sym} -400 60 0 0 {name=p5 lab=vbtail}
C {devices/opin.sym} -400 90 0 0 {name=p6 lab=vbcs}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=vbsf}

T {ENABLE} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Minvp
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Minvn
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mhead
W=200
L=0.15
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 sig_type=std_logic lab=vdd_sw}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mpoff
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mkoff
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mnoff
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mtoff
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 0 {name=l29 sig_type=std_logic lab=vbtail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Msoff
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mcoff
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 0 {name=l37 sig_type=std_logic lab=vbcs}
C {devices/lab_pin.sym} 780 200 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=Mgoff
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l41 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Mhead is a standard-VT header for every lvt PMOS source. With en low it cuts their
leakage, which reaches about 2 uA at ff_hot when only the gates are pulled up.
Every gate line and output goes to its off rail, so each current is under 1 uA.} 0 270 0 0 0.25 0.25 {}

T {BETA MULTIPLIER} -40 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=Mp1
W=25
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l45 sig_type=std_logic lab=vdd_sw}
C {devices/lab_pin.sym} 20 530 0 0 {name=l46 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -20 500 0 0 {name=l47 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 500 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=Mp2
W=25
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 470 0 0 {name=l49 sig_type=std_logic lab=vdd_sw}
C {devices/lab_pin.sym} 220 530 0 0 {name=l50 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 180 500 0 0 {name=l51 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 500 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mbeta4
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 0 {name=l53 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -20 660 0 0 {name=l54 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 690 0 0 {name=l55 sig_type=std_logic lab=beta}
C {devices/lab_pin.sym} 20 660 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=Mbeta1
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 630 0 0 {name=l57 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 180 660 0 0 {name=l58 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 220 690 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 660 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 800 0 0 {name=Rbeta
W=1
L=8.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 770 0 0 {name=l61 sig_type=std_logic lab=beta}
C {devices/lab_pin.sym} 40 830 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l63 sig_type=std_logic lab=vss}
T {K = 4: Mbeta4 is four copies of the 2 x 5 um unit Mbeta1, L = 1 against supply pull.
Rbeta 3.01 kohm gives 25 uA in Mp1 at tt. Loop gain about 0.55 at the operating point.
Mp1 and Mp2 are lvt because a PMOS diode stacks on an NMOS diode at 1.62 V and -40 C.
Each PMOS finger (5 um, L = 1) carries 5 uA, and every mirror below is a count of them.} 0 850 0 0 0.25 0.25 {}

T {START-UP} 360 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=Mpull
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 530 0 0 {name=l65 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 580 500 0 0 {name=l66 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 500 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=Mstart
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 630 0 0 {name=l68 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 380 660 0 0 {name=l69 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 420 690 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 660 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=Msense
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 630 0 0 {name=l72 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 580 660 0 0 {name=l73 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 690 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 660 0 0 {name=l75 sig_type=std_logic lab=vss}
T {Mstart pulls pgate down only while ngate sits at zero. Once the core runs, Msense
mirrors about 12 uA against the 1 uA of Mpull and holds kick near vss, so Mstart
leaks well under 1 % of the core current. The core does not start without it.} 360 730 0 0 0.25 0.25 {}

T {MIRRORS} -40 920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=Mtailref
W=25
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 0 {name=l76 sig_type=std_logic lab=vdd_sw}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l77 sig_type=std_logic lab=vbtail}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l78 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=Msinkref
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 970 0 0 {name=l80 sig_type=std_logic lab=vdd_sw}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l81 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l82 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=Mcsref
W=105
L=1
nf=21
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 970 0 0 {name=l84 sig_type=std_logic lab=vdd_sw}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l85 sig_type=std_logic lab=cs_drain}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l86 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=Mvxref
W=45
L=1
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 0 0 {name=l88 sig_type=std_logic lab=vdd_sw}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l89 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l90 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {Fingers of 5 uA: tail reference 5 (25 uA), sink reference 4 (20 uA),
CS copy 21 (80 uA to the copy and 25 uA on through Mfeed), CG copy 9 (45 uA).} 0 1070 0 0 0.25 0.25 {}

T {TAIL REFERENCE} 1160 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=Mtailunit
W=2.5
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l96 sig_type=std_logic lab=vbtail}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l97 sig_type=std_logic lab=vbtail}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l98 sig_type=std_logic lab=tail_source}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 800 0 0 {name=Rtaildeg
W=1
L=29.61
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l103 sig_type=std_logic lab=tail_source}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 500 0 0 {name=Ctail
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1550 470 0 0 {name=l106 sig_type=std_logic lab=vbtail}
C {devices/lab_pin.sym} 1550 530 0 0 {name=l107 sig_type=std_logic lab=vss}
T {One finger of the lna_tail device, diode-connected, at 25 uA. The tail's 70
fingers copy it at 1.78 mA from a lower VDS, so the sizing sets Rtaildeg for
the tail current rather than 70 times the tail's 135 ohm.} 1160 860 0 0 0.25 0.25 {}

T {SINK REFERENCE} 1760 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=Msinkunit
W=2.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l108 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l109 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l110 sig_type=std_logic lab=sink_source}
C {devices/lab_pin.sym} 1820 660 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 800 0 0 {name=Rsinkdeg
W=1
L=14.84
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l115 sig_type=std_logic lab=sink_source}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 500 0 0 {name=Csink
W=35.21
L=35.21
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 2150 470 0 0 {name=l118 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 2150 530 0 0 {name=l119 sig_type=std_logic lab=vss}
T {One finger of a follower sink, diode-connected, at 20 uA. Each sink's 79
fingers copy it at 1.6 mA, and Rsinkdeg is set for that current.
Csink (2.5 pF) filters the mirror noise that the 79:1 ratio multiplies. The 20 uA
reference charges it after en rises, so a larger Csink delays the sinks.} 1760 860 0 0 0.25 0.25 {}

T {CG GATE REFERENCE} -40 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=Mcgcopy
W=2.5
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l123 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l124 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l125 sig_type=std_logic lab=cg_source}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 1700 0 0 {name=Rvx
W=1
L=40.22
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l127 sig_type=std_logic lab=cg_source}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1700 0 0 {name=l129 sig_type=std_logic lab=vss}
T {Mcgcopy is one M1 finger (lvt, as M1) at 45 uA, near I1/38, diode-connected on Rvx.
Rvx drops VX, about 0.6 V at tt, so vbcg = VX + VGS1 with no amplifier in the loop.
A copy standing on a copy of the tail would leave VX to two output resistances.
The lvt flavour keeps vbcg near 1.3 V at 1.62 V, which leaves Mvxref 0.3 V.
vbcg sees about 12 kohm, so the g1 decoupling in lna_tail stays near 5 pF to settle.} -40 1780 0 0 0.25 0.25 {}

T {CS GATE REFERENCE} 1560 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1620 1300 0 0 {name=Rcsload
W=1
L=56.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l173 sig_type=std_logic lab=vdd_sw}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l174 sig_type=std_logic lab=cs_top}
C {devices/lab_pin.sym} 1600 1300 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1440 0 0 {name=Mfeedref
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1410 0 0 {name=l176 sig_type=std_logic lab=cs_top}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l177 sig_type=std_logic lab=cs_ref}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l178 sig_type=std_logic lab=cs_ref}
C {devices/lab_pin.sym} 1620 1440 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=Mcsrefsink
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l180 sig_type=std_logic lab=cs_ref}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l181 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1440 0 0 {name=Mfeed
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l184 sig_type=std_logic lab=cs_drain}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l185 sig_type=std_logic lab=vbcs}
C {devices/lab_pin.sym} 1780 1440 0 0 {name=l186 sig_type=std_logic lab=cs_ref}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1440 0 0 {name=Mcscopy[2:0]
W=2.5
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1410 0 0 {name=l188 sig_type=std_logic lab=cs_drain}
C {devices/lab_pin.sym} 1980 1440 0 0 {name=l189 sig_type=std_logic lab=vbcs}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1440 0 0 {name=l191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=Mcsbias
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l192 sig_type=std_logic lab=vbcs}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l193 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1440 0 0 {name=Mclamp
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1410 0 0 {name=l196 sig_type=std_logic lab=vbcs}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1440 0 0 {name=l198 sig_type=std_logic lab=cs_drain}
C {devices/lab_pin.sym} 2220 1440 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1440 0 0 {name=Ccs
W=50
L=50
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 2400 1410 0 0 {name=l200 sig_type=std_logic lab=vbcs}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l201 sig_type=std_logic lab=vss}
T {Mcscopy is three M2 fingers at 80 uA, near 3 x I2/171. They are three single-finger
instances as M2 is, because the kit scales each corner's threshold shift by one instance's width.
Its drain is held at vdd - 25 uA x Rcsload, so it tracks M2's own VDS = vdd - I2 x RLn
over supply and corner. Rcsload (18.7 kohm) sets the copy's drain about 50 mV above M2's at tt,
where the copy's 80 uA of whole mirror fingers gives M2's gate voltage.
Mfeed copies Mfeedref at equal current and VSD and returns the 25 uA of Mcsbias to vbcs,
so vbcs can take the whole current of Mcsref while it charges.
Mclamp conducts only when a kick through Cc lifts vbcs and Mcscopy pulls cs_drain low.
Ccs is 5 pF for the stability of this local loop.} 1560 1680 0 0 0.25 0.25 {}
