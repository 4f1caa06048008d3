v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1560 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1560 200 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -1560 -160 0 0 {name=p3 lab=en}
C {devices/opin.sym} 880 -160 0 0 {name=p4 lab=vbcg}
C {devices/opin.sym} 400 -160 0 0 {name=p5 lab=vbtail}
C {devices/opin.sym} 1680 -80 0 0 {name=p6 lab=vbcs}
C {devices/opin.sym} 640 -160 0 0 {name=p7 lab=vbsf}

T {ENABLE} -1560 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1360 -280 0 0 {name=Minvp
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
C {sky130_fd_pr/nfet_01v8.sym} -1360 -80 0 0 {name=Minvn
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
C {sky130_fd_pr/pfet_01v8.sym} -1260 -340 3 0 {name=Mhead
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
C {sky130_fd_pr/pfet_01v8.sym} -1480 -280 0 0 {name=Mpoff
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
C {sky130_fd_pr/nfet_01v8.sym} -400 -80 0 0 {name=Mkoff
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
C {sky130_fd_pr/nfet_01v8.sym} -560 -80 0 0 {name=Mnoff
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
C {sky130_fd_pr/nfet_01v8.sym} -720 -80 0 0 {name=Mtoff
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
C {devices/lab_pin.sym} -660 -110 0 1 {name=l4 sig_type=std_logic lab=vbtail}
C {sky130_fd_pr/nfet_01v8.sym} -880 -80 0 0 {name=Msoff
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
C {devices/lab_pin.sym} -820 -110 0 1 {name=l3 sig_type=std_logic lab=vbsf}
C {sky130_fd_pr/nfet_01v8.sym} -1040 -80 0 0 {name=Mcoff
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
C {devices/lab_pin.sym} -980 -110 0 1 {name=l2 sig_type=std_logic lab=vbcs}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -80 0 0 {name=Mgoff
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
C {devices/lab_pin.sym} -1140 -110 0 1 {name=l1 sig_type=std_logic lab=vbcg}
T {Mhead is a standard-VT header for every lvt PMOS source. With en low it cuts their
leakage, which reaches about 2 uA at ff_hot when only the gates are pulled up.
Every gate line and output goes to its off rail, so each current is under 1 uA.} -1560 260 0 0 0.25 0.25 {}

T {BETA MULTIPLIER} -60 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -280 0 1 {name=Mp1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -280 0 0 {name=Mp2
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
C {sky130_fd_pr/nfet_01v8.sym} -20 -80 0 1 {name=Mbeta4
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=Mbeta1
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
C {sky130_fd_pr/res_high_po.sym} -40 60 0 0 {name=Rbeta
W=1.41
L=11.87
model=res_high_po
spiceprefix=X
mult=1}
T {K = 4: Mbeta4 is four copies of the 2 x 5 um unit Mbeta1, L = 1 against supply pull.
Rbeta 3.01 kohm gives 25 uA in Mp1 at tt. Loop gain about 0.55 at the operating point.
Mp1 and Mp2 are lvt because a PMOS diode stacks on an NMOS diode at 1.62 V and -40 C.
Each PMOS finger (5 um, L = 1) carries 5 uA, and every mirror below is a count of them.} -160 260 0 0 0.25 0.25 {}

T {START-UP} -300 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -280 -280 0 0 {name=Mpull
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
C {sky130_fd_pr/nfet_01v8.sym} -160 -80 0 0 {name=Mstart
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
C {sky130_fd_pr/nfet_01v8.sym} -280 -80 0 0 {name=Msense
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
T {Mstart pulls pgate down only while ngate sits at zero. Once the core runs, Msense
mirrors about 12 uA against the 1 uA of Mpull and holds kick near vss, so Mstart
leaks well under 1 % of the core current. The core does not start without it.} -860 260 0 0 0.25 0.25 {}

T {MIRRORS} 240 -540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -280 0 0 {name=Mtailref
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -280 0 0 {name=Msinkref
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -280 0 0 {name=Mcsref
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -280 0 0 {name=Mvxref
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
T {Fingers of 5 uA: tail reference 5 (25 uA), sink reference 4 (20 uA),
CS copy 21 (80 uA to the copy and 25 uA on through Mfeed), CG copy 9 (45 uA).} 540 260 0 0 0.25 0.25 {}

T {TAIL REFERENCE} 240 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -80 0 0 {name=Mtailunit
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
C {sky130_fd_pr/res_high_po.sym} 280 60 0 1 {name=Rtaildeg
W=1.41
L=38.73
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 60 0 0 {name=Ctail
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {One finger of the lna_tail device, diode-connected, at 25 uA. The tail's 70
fingers copy it at 1.78 mA from a lower VDS, so the sizing sets Rtaildeg for
the tail current rather than 70 times the tail's 135 ohm.} 540 340 0 0 0.25 0.25 {}

T {SINK REFERENCE} 480 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=Msinkunit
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
C {sky130_fd_pr/res_high_po.sym} 520 60 0 1 {name=Rsinkdeg
W=1.41
L=21.35
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 60 0 0 {name=Csink
W=35.21
L=35.21
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {One finger of a follower sink, diode-connected, at 20 uA. Each sink's 79
fingers copy it at 1.6 mA, and Rsinkdeg is set for that current.
Csink (2.5 pF) filters the mirror noise that the 79:1 ratio multiplies. The 20 uA
reference charges it after en rises, so a larger Csink delays the sinks.} 540 420 0 0 0.25 0.25 {}

T {CG GATE REFERENCE} 720 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -80 0 0 {name=Mcgcopy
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
C {sky130_fd_pr/res_high_po.sym} 760 60 0 1 {name=Rvx
W=1.41
L=57.17
model=res_high_po
spiceprefix=X
mult=1}
T {Mcgcopy is one M1 finger (lvt, as M1) at 45 uA, near I1/38, diode-connected on Rvx.
Rvx drops VX, about 0.6 V at tt, so vbcg = VX + VGS1 with no amplifier in the loop.
A copy standing on a copy of the tail would leave VX to two output resistances.
The lvt flavour keeps vbcg near 1.3 V at 1.62 V, which leaves Mvxref 0.3 V.
vbcg sees about 12 kohm, so the g1 decoupling in lna_tail stays near 5 pF to settle.} 540 520 0 0 0.25 0.25 {}

T {CS GATE REFERENCE} 1000 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -280 0 0 {name=Rcsload
W=1.41
L=79.91
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -280 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -150 0 1 {name=Mfeedref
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
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 1 {name=Mcsrefsink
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -150 0 0 {name=Mfeed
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
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -150 0 0 {name=Mcscopy[2:0]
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 0 {name=Mcsbias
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -20 0 0 {name=Mclamp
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
C {devices/lab_pin.sym} 1540 -20 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Ccs
W=50
L=50
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {Mcscopy is three M2 fingers at 80 uA, near 3 x I2/171. They are three single-finger
instances as M2 is, because the kit scales each corner's threshold shift by one instance's width.
Its drain is held at vdd - 25 uA x Rcsload, so it tracks M2's own VDS = vdd - I2 x RLn
over supply and corner. Rcsload (18.7 kohm) sets the copy's drain about 50 mV above M2's at tt,
where the copy's 80 uA of whole mirror fingers gives M2's gate voltage.
Mfeed copies Mfeedref at equal current and VSD and returns the 25 uA of Mcsbias to vbcs,
so vbcs can take the whole current of Mcsref while it charges.
Mclamp conducts only when a kick through Cc lifts vbcs and Mcscopy pulls cs_drain low.
Ccs is 5 pF for the stability of this local loop.} 1240 260 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} -1100 -360 0 1 {name=l9 lab=vdd_sw}
C {devices/lab_wire.sym} -700 -150 0 1 {name=l10 lab=enb}
C {devices/lab_wire.sym} -480 -200 0 1 {name=l11 lab=ngate}
C {devices/lab_wire.sym} -220 -180 0 1 {name=l12 lab=kick}
C {devices/lab_wire.sym} 180 -220 0 1 {name=l13 lab=pgate}
C {devices/lab_wire.sym} 1300 -200 0 1 {name=l14 lab=cs_drain}
N -1560 -400 1260 -400 {}
N -1230 -360 1240 -360 {}
N -1560 200 1600 200 {}
N -1560 -160 -1520 -160 {}
N -1520 -160 -1400 -160 {}
N -1460 -310 -1460 -400 {}
N -1460 -280 -1440 -280 {}
N -1440 -280 -1440 -400 {}
N -1500 -280 -1520 -280 {}
N -1520 -280 -1520 -160 {}
N -1460 -250 -1460 -220 {}
N -1380 -280 -1400 -280 {}
N -1400 -280 -1400 -160 {}
N -1400 -160 -1400 -80 {}
N -1400 -80 -1380 -80 {}
N -1340 -310 -1340 -400 {}
N -1340 -280 -1320 -280 {}
N -1320 -280 -1320 -400 {}
N -1340 -50 -1340 200 {}
N -1340 -80 -1320 -80 {}
N -1320 -80 -1320 200 {}
N -1340 -250 -1340 -240 {}
N -1340 -240 -1340 -150 {}
N -1340 -150 -1340 -110 {}
N -1290 -360 -1290 -400 {}
N -1260 -360 -1260 -400 {}
N -1260 -320 -1260 -240 {}
N -1340 -240 -300 -240 {}
N -1340 -150 -420 -150 {}
N -1220 -80 -1220 -150 {}
N -1180 -110 -1140 -110 {}
N -1180 -50 -1180 200 {}
N -1180 -80 -1160 -80 {}
N -1160 -80 -1160 200 {}
N -1060 -80 -1060 -150 {}
N -1020 -110 -980 -110 {}
N -1020 -50 -1020 200 {}
N -1020 -80 -1000 -80 {}
N -1000 -80 -1000 200 {}
N -900 -80 -900 -150 {}
N -860 -110 -820 -110 {}
N -860 -50 -860 200 {}
N -860 -80 -840 -80 {}
N -840 -80 -840 200 {}
N -740 -80 -740 -150 {}
N -700 -110 -660 -110 {}
N -700 -50 -700 200 {}
N -700 -80 -680 -80 {}
N -680 -80 -680 200 {}
N -580 -80 -580 -150 {}
N -540 -110 -540 -200 {}
N -540 -50 -540 200 {}
N -540 -80 -520 -80 {}
N -520 -80 -520 200 {}
N -420 -80 -420 -150 {}
N -380 -110 -380 -180 {}
N -380 -50 -380 200 {}
N -380 -80 -360 -80 {}
N -360 -80 -360 200 {}
N -1460 -220 1200 -220 {}
N -540 -200 960 -200 {}
N 960 -200 960 -60 {}
N 960 -60 1160 -60 {}
N 1160 -60 1160 0 {}
N -380 -180 -260 -180 {}
N -260 -180 -180 -180 {}
N -260 -310 -260 -400 {}
N -260 -280 -240 -280 {}
N -240 -280 -240 -330 {}
N -240 -330 -260 -330 {}
N -300 -280 -300 -240 {}
N -260 -250 -260 -180 {}
N -260 -180 -260 -110 {}
N -300 -80 -300 -200 {}
N -260 -50 -260 200 {}
N -260 -80 -240 -80 {}
N -240 -80 -240 200 {}
N -180 -80 -180 -180 {}
N -140 -110 -140 -220 {}
N -140 -50 -140 200 {}
N -140 -80 -120 -80 {}
N -120 -80 -120 200 {}
N -40 -310 -40 -360 {}
N -40 -280 -60 -280 {}
N -60 -280 -60 -400 {}
N 120 -310 120 -360 {}
N 120 -280 140 -280 {}
N 140 -280 140 -400 {}
N 0 -280 60 -280 {}
N 60 -280 80 -280 {}
N 60 -280 60 -220 {}
N -40 -250 -40 -220 {}
N -40 -220 -40 -110 {}
N 120 -250 120 -200 {}
N 120 -200 120 -110 {}
N -40 -80 -60 -80 {}
N -60 -80 -60 60 {}
N -60 60 -60 200 {}
N -40 -50 -40 0 {}
N -40 0 -40 30 {}
N -40 90 -40 200 {}
N 120 -50 120 200 {}
N 120 -80 140 -80 {}
N 140 -80 140 200 {}
N 0 -80 20 -80 {}
N 20 -80 80 -80 {}
N 20 -80 20 -200 {}
N 280 -310 280 -360 {}
N 280 -280 300 -280 {}
N 300 -280 300 -400 {}
N 240 -280 240 -220 {}
N 280 -250 280 -160 {}
N 280 -160 280 -130 {}
N 280 -130 280 -110 {}
N 240 -80 240 -130 {}
N 240 -130 280 -130 {}
N 280 -80 300 -80 {}
N 300 -80 300 60 {}
N 300 60 300 200 {}
N 280 -50 280 0 {}
N 280 0 280 30 {}
N 280 90 280 200 {}
N 280 -160 360 -160 {}
N 360 -160 400 -160 {}
N 360 -160 360 30 {}
N 360 90 360 200 {}
N 520 -310 520 -360 {}
N 520 -280 540 -280 {}
N 540 -280 540 -400 {}
N 480 -280 480 -220 {}
N 520 -250 520 -160 {}
N 520 -160 520 -130 {}
N 520 -130 520 -110 {}
N 480 -80 480 -130 {}
N 480 -130 520 -130 {}
N 520 -80 540 -80 {}
N 540 -80 540 60 {}
N 540 60 540 200 {}
N 520 -50 520 0 {}
N 520 0 520 30 {}
N 520 90 520 200 {}
N 520 -160 600 -160 {}
N 600 -160 640 -160 {}
N 600 -160 600 30 {}
N 600 90 600 200 {}
N 760 -310 760 -360 {}
N 760 -280 780 -280 {}
N 780 -280 780 -400 {}
N 720 -280 720 -220 {}
N 760 -250 760 -160 {}
N 760 -160 760 -130 {}
N 760 -130 760 -110 {}
N 720 -80 720 -130 {}
N 720 -130 760 -130 {}
N 760 -80 780 -80 {}
N 780 -80 780 60 {}
N 780 60 780 200 {}
N 760 -50 760 0 {}
N 760 0 760 30 {}
N 760 90 760 200 {}
N 760 -160 880 -160 {}
N 1040 -310 1040 -360 {}
N 1040 -250 1040 -215 {}
N 1040 -215 1040 -180 {}
N 1020 -280 1000 -280 {}
N 1040 -150 1020 -150 {}
N 1040 -120 1040 -100 {}
N 1040 -100 1040 -30 {}
N 1040 30 1040 200 {}
N 1040 0 1020 0 {}
N 1020 0 1020 200 {}
N 1080 -150 1100 -150 {}
N 1100 -150 1200 -150 {}
N 1100 -150 1100 -100 {}
N 1100 -100 1040 -100 {}
N 1080 0 1200 0 {}
N 1240 -310 1240 -360 {}
N 1240 -280 1260 -280 {}
N 1260 -280 1260 -400 {}
N 1200 -280 1200 -220 {}
N 1240 -150 1260 -150 {}
N 1240 -250 1240 -200 {}
N 1240 -200 1240 -180 {}
N 1240 -120 1240 -80 {}
N 1240 -80 1240 -30 {}
N 1240 30 1240 200 {}
N 1240 0 1260 0 {}
N 1260 0 1260 200 {}
N 1240 -200 1460 -200 {}
N 1380 -180 1380 -200 {}
N 1460 -200 1460 -20 {}
N 1460 -20 1480 -20 {}
N 1340 -150 1340 -80 {}
N 1380 -120 1380 200 {}
N 1380 -150 1400 -150 {}
N 1400 -150 1400 -100 {}
N 1400 -100 1380 -100 {}
N 1240 -80 1680 -80 {}
N 1520 -50 1520 -80 {}
N 1520 10 1520 200 {}
N 1520 -20 1540 -20 {}
N 1600 -80 1600 -30 {}
N 1600 30 1600 200 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l11 sig_type=std_logic lab=beta_src}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=tailref_src}
C {devices/lab_pin.sym} 520 0 0 0 {name=l13 sig_type=std_logic lab=sinkref_src}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=replica_src}
C {devices/lab_pin.sym} 1040 -215 0 0 {name=l15 sig_type=std_logic lab=feed_src}
