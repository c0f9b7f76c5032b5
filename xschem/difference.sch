v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -1200 0 0 {name=p1 lab=PR_LEFT}
C {ipin.sym} -200 -1170 0 0 {name=p2 lab=PR_RIGHT}
C {ipin.sym} -200 -1140 0 0 {name=p3 lab=PR_UP}
C {ipin.sym} -200 -1110 0 0 {name=p4 lab=PR_DOWN}
C {ipin.sym} -200 -1080 0 0 {name=p5 lab=VMID}
C {opin.sym} -200 -1050 0 0 {name=p6 lab=INT}
C {ipin.sym} -200 -1020 0 0 {name=p7 lab=AXIS_T}
C {ipin.sym} -200 -990 0 0 {name=p8 lab=AXIS_B}
C {ipin.sym} -200 -960 0 0 {name=p9 lab=INTEGRATE_T}
C {ipin.sym} -200 -930 0 0 {name=p10 lab=INTEGRATE_B}
C {ipin.sym} -200 -900 0 0 {name=p11 lab=RESET_T}
C {ipin.sym} -200 -870 0 0 {name=p12 lab=RESET_B}
C {ipin.sym} -200 -840 0 0 {name=p13 lab=TRIM_H4}
C {ipin.sym} -200 -810 0 0 {name=p14 lab=TRIM_H3}
C {ipin.sym} -200 -780 0 0 {name=p15 lab=TRIM_H2}
C {ipin.sym} -200 -750 0 0 {name=p16 lab=TRIM_H1}
C {ipin.sym} -200 -720 0 0 {name=p17 lab=TRIM_H0}
C {ipin.sym} -200 -690 0 0 {name=p18 lab=TRIM_V4}
C {ipin.sym} -200 -660 0 0 {name=p19 lab=TRIM_V3}
C {ipin.sym} -200 -630 0 0 {name=p20 lab=TRIM_V2}
C {ipin.sym} -200 -600 0 0 {name=p21 lab=TRIM_V1}
C {ipin.sym} -200 -570 0 0 {name=p22 lab=TRIM_V0}
C {ipin.sym} -200 -540 0 0 {name=p23 lab=NBIAS}
C {ipin.sym} -200 -510 0 0 {name=p24 lab=PBIAS}
C {iopin.sym} -200 -480 0 0 {name=p25 lab=VDD}
C {iopin.sym} -200 -450 0 0 {name=p26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1200 0 0 {name=MTAILH
W=1
L=4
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
C {lab_pin.sym} 220 -1230 0 0 {name=l1 lab=SOURCE_H}
C {lab_pin.sym} 180 -1200 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 220 -1170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -1200 0 0 {name=l4 lab=VSS}
T {one bias unit: the H pair's 100 nA tail, always on, so that its source never floats} 140 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=MTAILV
W=1
L=4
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
C {lab_pin.sym} 1020 -1230 0 0 {name=l9 lab=SOURCE_V}
C {lab_pin.sym} 980 -1200 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 1020 -1170 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 -1200 0 0 {name=l12 lab=VSS}
T {matches MTAILH} 940 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1200 0 0 {name=MRIGHT
W=8
L=2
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
C {lab_pin.sym} 1820 -1230 0 0 {name=l17 lab=DA_R}
C {lab_pin.sym} 1780 -1200 0 0 {name=l18 lab=PR_RIGHT}
C {lab_pin.sym} 1820 -1170 0 0 {name=l19 lab=SOURCE_H}
C {lab_pin.sym} 1820 -1200 0 0 {name=l20 lab=VSS}
T {16 um2 for matching, weak inversion} 1740 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1200 0 0 {name=MLEFT
W=8
L=2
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
C {lab_pin.sym} 2220 -1230 0 0 {name=l21 lab=DB_L}
C {lab_pin.sym} 2180 -1200 0 0 {name=l22 lab=PR_LEFT}
C {lab_pin.sym} 2220 -1170 0 0 {name=l23 lab=SOURCE_H}
C {lab_pin.sym} 2220 -1200 0 0 {name=l24 lab=VSS}
T {16 um2 for matching, weak inversion} 2140 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1200 0 0 {name=MUP
W=8
L=2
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
C {lab_pin.sym} 2620 -1230 0 0 {name=l25 lab=DA_U}
C {lab_pin.sym} 2580 -1200 0 0 {name=l26 lab=PR_UP}
C {lab_pin.sym} 2620 -1170 0 0 {name=l27 lab=SOURCE_V}
C {lab_pin.sym} 2620 -1200 0 0 {name=l28 lab=VSS}
T {16 um2 for matching, weak inversion} 2540 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1200 0 0 {name=MDOWN
W=8
L=2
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
C {lab_pin.sym} 3020 -1230 0 0 {name=l29 lab=DB_D}
C {lab_pin.sym} 2980 -1200 0 0 {name=l30 lab=PR_DOWN}
C {lab_pin.sym} 3020 -1170 0 0 {name=l31 lab=SOURCE_V}
C {lab_pin.sym} 3020 -1200 0 0 {name=l32 lab=VSS}
T {16 um2 for matching, weak inversion} 2940 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -940 0 0 {name=MLOAD
W=1
L=16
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
C {lab_pin.sym} 220 -910 0 0 {name=l33 lab=MIRROR}
C {lab_pin.sym} 180 -940 0 0 {name=l34 lab=MIRROR}
C {lab_pin.sym} 220 -970 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 220 -940 0 0 {name=l36 lab=VDD}
T {lvt for headroom, long for matching} 140 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -940 0 0 {name=MOUT
W=1
L=16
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
C {lab_pin.sym} 620 -910 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 580 -940 0 0 {name=l38 lab=MIRROR}
C {lab_pin.sym} 620 -970 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 620 -940 0 0 {name=l40 lab=VDD}
T {lvt for headroom, long for matching} 540 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -940 0 0 {name=MRESET
W=2
L=0.35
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
C {lab_pin.sym} 1420 -910 0 0 {name=l45 lab=INT}
C {lab_pin.sym} 1380 -940 0 0 {name=l46 lab=RESET_B}
C {lab_pin.sym} 1420 -970 0 0 {name=l47 lab=VMID}
C {lab_pin.sym} 1420 -940 0 0 {name=l48 lab=VDD}
T {lvt: under 10 kOhm at ss} 1340 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -940 0 0 {name=MRESETX
W=1.0
L=0.35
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
C {lab_pin.sym} 1820 -910 0 0 {name=l49 lab=INT}
C {lab_pin.sym} 1780 -940 0 0 {name=l50 lab=RESET_T}
C {lab_pin.sym} 1820 -970 0 0 {name=l51 lab=INT}
C {lab_pin.sym} 1820 -940 0 0 {name=l52 lab=VDD}
T {half-size dummy: cancels reset charge} 1740 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -940 0 0 {name=CINT model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -970 0 0 {name=l53 lab=INT}
C {lab_pin.sym} 2200 -910 0 0 {name=l54 lab=VSS}
T {C_int 1 pF} 2140 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -940 0 0 {name=MTREF1
W=1
L=4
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
C {lab_pin.sym} 2620 -910 0 0 {name=l55 lab=TREF1}
C {lab_pin.sym} 2580 -940 0 0 {name=l56 lab=PBIAS}
C {lab_pin.sym} 2620 -970 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2620 -940 0 0 {name=l58 lab=VDD}
T {series units: quarter current} 2540 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -940 0 0 {name=MTREF2
W=1
L=4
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
C {lab_pin.sym} 3020 -910 0 0 {name=l59 lab=TREF2}
C {lab_pin.sym} 2980 -940 0 0 {name=l60 lab=PBIAS}
C {lab_pin.sym} 3020 -970 0 0 {name=l61 lab=TREF1}
C {lab_pin.sym} 3020 -940 0 0 {name=l62 lab=VDD}
T {series units: quarter current} 2940 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -680 0 0 {name=MTREF3
W=1
L=4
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
C {lab_pin.sym} 220 -650 0 0 {name=l63 lab=TREF3}
C {lab_pin.sym} 180 -680 0 0 {name=l64 lab=PBIAS}
C {lab_pin.sym} 220 -710 0 0 {name=l65 lab=TREF2}
C {lab_pin.sym} 220 -680 0 0 {name=l66 lab=VDD}
T {series units: quarter current} 140 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -680 0 0 {name=MTREF4
W=1
L=4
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
C {lab_pin.sym} 620 -650 0 0 {name=l67 lab=TRIM_GATE}
C {lab_pin.sym} 580 -680 0 0 {name=l68 lab=PBIAS}
C {lab_pin.sym} 620 -710 0 0 {name=l69 lab=TREF3}
C {lab_pin.sym} 620 -680 0 0 {name=l70 lab=VDD}
T {series units: quarter current} 540 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -680 0 0 {name=MTDIODE
W=15
L=2
nf=4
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
C {lab_pin.sym} 1020 -710 0 0 {name=l71 lab=TRIM_GATE}
C {lab_pin.sym} 980 -680 0 0 {name=l72 lab=TRIM_GATE}
C {lab_pin.sym} 1020 -650 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1020 -680 0 0 {name=l74 lab=VSS}
T {trim diode: 30 times the LSB, about 1 mV} 940 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -680 0 0 {name=MTBITH0
W=0.5
L=2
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
C {lab_pin.sym} 1420 -710 0 0 {name=l75 lab=TBIT_H0}
C {lab_pin.sym} 1380 -680 0 0 {name=l76 lab=TRIM_GATE}
C {lab_pin.sym} 1420 -650 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1420 -680 0 0 {name=l78 lab=VSS}
T {binary fingers: bit 0} 1340 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -680 0 0 {name=MTSWH0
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
C {lab_pin.sym} 1820 -710 0 0 {name=l79 lab=TSUM_H}
C {lab_pin.sym} 1780 -680 0 0 {name=l80 lab=TRIM_H0}
C {lab_pin.sym} 1820 -650 0 0 {name=l81 lab=TBIT_H0}
C {lab_pin.sym} 1820 -680 0 0 {name=l82 lab=VSS}
T {bit switch} 1740 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -680 0 0 {name=MTBITH1
W=1.0
L=2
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
C {lab_pin.sym} 2220 -710 0 0 {name=l83 lab=TBIT_H1}
C {lab_pin.sym} 2180 -680 0 0 {name=l84 lab=TRIM_GATE}
C {lab_pin.sym} 2220 -650 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 2220 -680 0 0 {name=l86 lab=VSS}
T {binary fingers: bit 1} 2140 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -680 0 0 {name=MTSWH1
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
C {lab_pin.sym} 2620 -710 0 0 {name=l87 lab=TSUM_H}
C {lab_pin.sym} 2580 -680 0 0 {name=l88 lab=TRIM_H1}
C {lab_pin.sym} 2620 -650 0 0 {name=l89 lab=TBIT_H1}
C {lab_pin.sym} 2620 -680 0 0 {name=l90 lab=VSS}
T {bit switch} 2540 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -680 0 0 {name=MTBITH2
W=2.0
L=2
nf=4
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
C {lab_pin.sym} 3020 -710 0 0 {name=l91 lab=TBIT_H2}
C {lab_pin.sym} 2980 -680 0 0 {name=l92 lab=TRIM_GATE}
C {lab_pin.sym} 3020 -650 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 3020 -680 0 0 {name=l94 lab=VSS}
T {binary fingers: bit 2} 2940 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=MTSWH2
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
C {lab_pin.sym} 220 -450 0 0 {name=l95 lab=TSUM_H}
C {lab_pin.sym} 180 -420 0 0 {name=l96 lab=TRIM_H2}
C {lab_pin.sym} 220 -390 0 0 {name=l97 lab=TBIT_H2}
C {lab_pin.sym} 220 -420 0 0 {name=l98 lab=VSS}
T {bit switch} 140 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -420 0 0 {name=MTBITH3
W=4.0
L=2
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
C {lab_pin.sym} 620 -450 0 0 {name=l99 lab=TBIT_H3}
C {lab_pin.sym} 580 -420 0 0 {name=l100 lab=TRIM_GATE}
C {lab_pin.sym} 620 -390 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 620 -420 0 0 {name=l102 lab=VSS}
T {binary fingers: bit 3} 540 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -420 0 0 {name=MTSWH3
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
C {lab_pin.sym} 1020 -450 0 0 {name=l103 lab=TSUM_H}
C {lab_pin.sym} 980 -420 0 0 {name=l104 lab=TRIM_H3}
C {lab_pin.sym} 1020 -390 0 0 {name=l105 lab=TBIT_H3}
C {lab_pin.sym} 1020 -420 0 0 {name=l106 lab=VSS}
T {bit switch} 940 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=MTINTH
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
C {lab_pin.sym} 1420 -450 0 0 {name=l107 lab=TGATE_H}
C {lab_pin.sym} 1380 -420 0 0 {name=l108 lab=INTEGRATE_T}
C {lab_pin.sym} 1420 -390 0 0 {name=l109 lab=TSUM_H}
C {lab_pin.sym} 1420 -420 0 0 {name=l110 lab=VSS}
T {trim only while integrating} 1340 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -420 0 0 {name=MTAXH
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
C {lab_pin.sym} 1820 -450 0 0 {name=l111 lab=TSIGN_H}
C {lab_pin.sym} 1780 -420 0 0 {name=l112 lab=AXIS_B}
C {lab_pin.sym} 1820 -390 0 0 {name=l113 lab=TGATE_H}
C {lab_pin.sym} 1820 -420 0 0 {name=l114 lab=VSS}
T {trim only on its own axis} 1740 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -420 0 0 {name=MTPOSH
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
C {lab_pin.sym} 2220 -450 0 0 {name=l115 lab=MIRROR}
C {lab_pin.sym} 2180 -420 0 0 {name=l116 lab=SIGN_B_H}
C {lab_pin.sym} 2220 -390 0 0 {name=l117 lab=TSIGN_H}
C {lab_pin.sym} 2220 -420 0 0 {name=l118 lab=VSS}
T {sink at mirror: raises INT} 2140 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -420 0 0 {name=MTNEGH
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
C {lab_pin.sym} 2620 -450 0 0 {name=l119 lab=OUT}
C {lab_pin.sym} 2580 -420 0 0 {name=l120 lab=TRIM_H4}
C {lab_pin.sym} 2620 -390 0 0 {name=l121 lab=TSIGN_H}
C {lab_pin.sym} 2620 -420 0 0 {name=l122 lab=VSS}
T {sink at OUT: lowers INT} 2540 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -420 0 0 {name=MINVPH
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -390 0 0 {name=l123 lab=SIGN_B_H}
C {lab_pin.sym} 2980 -420 0 0 {name=l124 lab=TRIM_H4}
C {lab_pin.sym} 3020 -450 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 3020 -420 0 0 {name=l126 lab=VDD}
T {sign inverter} 2940 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MINVNH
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
C {lab_pin.sym} 220 -190 0 0 {name=l127 lab=SIGN_B_H}
C {lab_pin.sym} 180 -160 0 0 {name=l128 lab=TRIM_H4}
C {lab_pin.sym} 220 -130 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 220 -160 0 0 {name=l130 lab=VSS}
T {sign inverter} 140 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MTBITV0
W=0.5
L=2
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
C {lab_pin.sym} 620 -190 0 0 {name=l131 lab=TBIT_V0}
C {lab_pin.sym} 580 -160 0 0 {name=l132 lab=TRIM_GATE}
C {lab_pin.sym} 620 -130 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 620 -160 0 0 {name=l134 lab=VSS}
T {binary fingers: bit 0} 540 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=MTSWV0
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
C {lab_pin.sym} 1020 -190 0 0 {name=l135 lab=TSUM_V}
C {lab_pin.sym} 980 -160 0 0 {name=l136 lab=TRIM_V0}
C {lab_pin.sym} 1020 -130 0 0 {name=l137 lab=TBIT_V0}
C {lab_pin.sym} 1020 -160 0 0 {name=l138 lab=VSS}
T {bit switch} 940 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=MTBITV1
W=1.0
L=2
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
C {lab_pin.sym} 1420 -190 0 0 {name=l139 lab=TBIT_V1}
C {lab_pin.sym} 1380 -160 0 0 {name=l140 lab=TRIM_GATE}
C {lab_pin.sym} 1420 -130 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1420 -160 0 0 {name=l142 lab=VSS}
T {binary fingers: bit 1} 1340 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -160 0 0 {name=MTSWV1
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
C {lab_pin.sym} 1820 -190 0 0 {name=l143 lab=TSUM_V}
C {lab_pin.sym} 1780 -160 0 0 {name=l144 lab=TRIM_V1}
C {lab_pin.sym} 1820 -130 0 0 {name=l145 lab=TBIT_V1}
C {lab_pin.sym} 1820 -160 0 0 {name=l146 lab=VSS}
T {bit switch} 1740 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -160 0 0 {name=MTBITV2
W=2.0
L=2
nf=4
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
C {lab_pin.sym} 2220 -190 0 0 {name=l147 lab=TBIT_V2}
C {lab_pin.sym} 2180 -160 0 0 {name=l148 lab=TRIM_GATE}
C {lab_pin.sym} 2220 -130 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 2220 -160 0 0 {name=l150 lab=VSS}
T {binary fingers: bit 2} 2140 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -160 0 0 {name=MTSWV2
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
C {lab_pin.sym} 2620 -190 0 0 {name=l151 lab=TSUM_V}
C {lab_pin.sym} 2580 -160 0 0 {name=l152 lab=TRIM_V2}
C {lab_pin.sym} 2620 -130 0 0 {name=l153 lab=TBIT_V2}
C {lab_pin.sym} 2620 -160 0 0 {name=l154 lab=VSS}
T {bit switch} 2540 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -160 0 0 {name=MTBITV3
W=4.0
L=2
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
C {lab_pin.sym} 3020 -190 0 0 {name=l155 lab=TBIT_V3}
C {lab_pin.sym} 2980 -160 0 0 {name=l156 lab=TRIM_GATE}
C {lab_pin.sym} 3020 -130 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 3020 -160 0 0 {name=l158 lab=VSS}
T {binary fingers: bit 3} 2940 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MTSWV3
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
C {lab_pin.sym} 220 70 0 0 {name=l159 lab=TSUM_V}
C {lab_pin.sym} 180 100 0 0 {name=l160 lab=TRIM_V3}
C {lab_pin.sym} 220 130 0 0 {name=l161 lab=TBIT_V3}
C {lab_pin.sym} 220 100 0 0 {name=l162 lab=VSS}
T {bit switch} 140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MTINTV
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
C {lab_pin.sym} 620 70 0 0 {name=l163 lab=TGATE_V}
C {lab_pin.sym} 580 100 0 0 {name=l164 lab=INTEGRATE_T}
C {lab_pin.sym} 620 130 0 0 {name=l165 lab=TSUM_V}
C {lab_pin.sym} 620 100 0 0 {name=l166 lab=VSS}
T {trim only while integrating} 540 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MTAXV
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
C {lab_pin.sym} 1020 70 0 0 {name=l167 lab=TSIGN_V}
C {lab_pin.sym} 980 100 0 0 {name=l168 lab=AXIS_T}
C {lab_pin.sym} 1020 130 0 0 {name=l169 lab=TGATE_V}
C {lab_pin.sym} 1020 100 0 0 {name=l170 lab=VSS}
T {trim only on its own axis} 940 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MTPOSV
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
C {lab_pin.sym} 1420 70 0 0 {name=l171 lab=MIRROR}
C {lab_pin.sym} 1380 100 0 0 {name=l172 lab=SIGN_B_V}
C {lab_pin.sym} 1420 130 0 0 {name=l173 lab=TSIGN_V}
C {lab_pin.sym} 1420 100 0 0 {name=l174 lab=VSS}
T {sink at mirror: raises INT} 1340 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MTNEGV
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
C {lab_pin.sym} 1820 70 0 0 {name=l175 lab=OUT}
C {lab_pin.sym} 1780 100 0 0 {name=l176 lab=TRIM_V4}
C {lab_pin.sym} 1820 130 0 0 {name=l177 lab=TSIGN_V}
C {lab_pin.sym} 1820 100 0 0 {name=l178 lab=VSS}
T {sink at OUT: lowers INT} 1740 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MINVPV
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 130 0 0 {name=l179 lab=SIGN_B_V}
C {lab_pin.sym} 2180 100 0 0 {name=l180 lab=TRIM_V4}
C {lab_pin.sym} 2220 70 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 2220 100 0 0 {name=l182 lab=VDD}
T {sign inverter} 2140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MINVNV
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
C {lab_pin.sym} 2620 70 0 0 {name=l183 lab=SIGN_B_V}
C {lab_pin.sym} 2580 100 0 0 {name=l184 lab=TRIM_V4}
C {lab_pin.sym} 2620 130 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 2620 100 0 0 {name=l186 lab=VSS}
T {sign inverter} 2540 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MCASA
W=8
L=0.5
nf=2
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
C {lab_pin.sym} 220 370 0 0 {name=l901 lab=MIRROR}
C {lab_pin.sym} 180 400 0 0 {name=l902 lab=VMID}
C {lab_pin.sym} 220 430 0 0 {name=l903 lab=DRAIN_A}
C {lab_pin.sym} 220 400 0 0 {name=l904 lab=VSS}
T {cascode: equal pair drains, wide for a low Vgs at ss} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MCASB
W=8
L=0.5
nf=2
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
C {lab_pin.sym} 620 370 0 0 {name=l905 lab=OUT}
C {lab_pin.sym} 580 400 0 0 {name=l906 lab=VMID}
C {lab_pin.sym} 620 430 0 0 {name=l907 lab=DRAIN_B}
C {lab_pin.sym} 620 400 0 0 {name=l908 lab=VSS}
T {matches MCASA} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MCONNECT
W=0.42
L=0.35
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
C {lab_pin.sym} 1020 430 0 0 {name=l909 lab=INT}
C {lab_pin.sym} 980 400 0 0 {name=l910 lab=INTEGRATE_B}
C {lab_pin.sym} 1020 370 0 0 {name=l911 lab=OUT}
C {lab_pin.sym} 1020 400 0 0 {name=l912 lab=VDD}
T {joins OUT to INT only while integrating, so the mirror needs no park} 940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MSWRIGHT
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
C {lab_pin.sym} 220 670 0 0 {name=l913 lab=DRAIN_A}
C {lab_pin.sym} 180 700 0 0 {name=l914 lab=AXIS_B}
C {lab_pin.sym} 220 730 0 0 {name=l915 lab=DA_R}
C {lab_pin.sym} 220 700 0 0 {name=l916 lab=VSS}
T {drain switch, minimum length: a few kOhm at 50 nA, about 1.5 fC of channel charge at an axis edge; open, it keeps the idle pair off the mirror} 140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MSWLEFT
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
C {lab_pin.sym} 620 670 0 0 {name=l917 lab=DRAIN_B}
C {lab_pin.sym} 580 700 0 0 {name=l918 lab=AXIS_B}
C {lab_pin.sym} 620 730 0 0 {name=l919 lab=DB_L}
C {lab_pin.sym} 620 700 0 0 {name=l920 lab=VSS}
T {matches MSWRIGHT} 540 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MSWUP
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
C {lab_pin.sym} 1020 670 0 0 {name=l921 lab=DRAIN_A}
C {lab_pin.sym} 980 700 0 0 {name=l922 lab=AXIS_T}
C {lab_pin.sym} 1020 730 0 0 {name=l923 lab=DA_U}
C {lab_pin.sym} 1020 700 0 0 {name=l924 lab=VSS}
T {matches MSWRIGHT} 940 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MSWDOWN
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
C {lab_pin.sym} 1420 670 0 0 {name=l925 lab=DRAIN_B}
C {lab_pin.sym} 1380 700 0 0 {name=l926 lab=AXIS_T}
C {lab_pin.sym} 1420 730 0 0 {name=l927 lab=DB_D}
C {lab_pin.sym} 1420 700 0 0 {name=l928 lab=VSS}
T {matches MSWRIGHT} 1340 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MBREAK
W=4
L=2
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
C {lab_pin.sym} 1820 670 0 0 {name=l929 lab=DA_R}
C {lab_pin.sym} 1780 700 0 0 {name=l930 lab=VSS}
C {lab_pin.sym} 1820 730 0 0 {name=l931 lab=DA_U}
C {lab_pin.sym} 1820 700 0 0 {name=l932 lab=VSS}
T {held off: a finger of the pair strip between the H and V drains} 1740 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MDUMPRIGHT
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
C {lab_pin.sym} 220 970 0 0 {name=l933 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l934 lab=AXIS_T}
C {lab_pin.sym} 220 1030 0 0 {name=l935 lab=DA_R}
C {lab_pin.sym} 220 1000 0 0 {name=l936 lab=VSS}
T {dump switch: the idle pair's current goes to VDD, so the pair keeps its operating point and its inputs take no charge at an axis edge} 140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MDUMPLEFT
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
C {lab_pin.sym} 620 970 0 0 {name=l937 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l938 lab=AXIS_T}
C {lab_pin.sym} 620 1030 0 0 {name=l939 lab=DB_L}
C {lab_pin.sym} 620 1000 0 0 {name=l940 lab=VSS}
T {matches MDUMPRIGHT} 540 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MDUMPUP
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
C {lab_pin.sym} 1020 970 0 0 {name=l941 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l942 lab=AXIS_B}
C {lab_pin.sym} 1020 1030 0 0 {name=l943 lab=DA_U}
C {lab_pin.sym} 1020 1000 0 0 {name=l944 lab=VSS}
T {matches MDUMPRIGHT} 940 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MDUMPDOWN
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
C {lab_pin.sym} 1420 970 0 0 {name=l945 lab=VDD}
C {lab_pin.sym} 1380 1000 0 0 {name=l946 lab=AXIS_B}
C {lab_pin.sym} 1420 1030 0 0 {name=l947 lab=DB_D}
C {lab_pin.sym} 1420 1000 0 0 {name=l948 lab=VSS}
T {matches MDUMPRIGHT} 1340 1045 0 0 0.2 0.2 {}
