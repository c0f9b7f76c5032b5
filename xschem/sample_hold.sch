v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -1200 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -1170 0 0 {name=p2 lab=GRAD}
C {ipin.sym} -200 -1140 0 0 {name=p3 lab=SENSE}
C {ipin.sym} -200 -1110 0 0 {name=p4 lab=SAMPLE_T}
C {ipin.sym} -200 -1080 0 0 {name=p5 lab=SAMPLE_B}
C {ipin.sym} -200 -1050 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} -200 -1020 0 0 {name=p7 lab=PBIAS}
C {iopin.sym} -200 -990 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 -960 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1200 0 0 {name=MTAIL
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
C {lab_pin.sym} 220 -1230 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 -1200 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 220 -1170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -1200 0 0 {name=l4 lab=VSS}
T {one bias unit: 100 nA tail} 140 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1200 0 0 {name=MINP
W=4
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
C {lab_pin.sym} 620 -1230 0 0 {name=l5 lab=LOAD_A}
C {lab_pin.sym} 580 -1200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 620 -1170 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 620 -1200 0 0 {name=l8 lab=VSS}
T {8 um2 for matching} 540 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=MINN
W=4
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
C {lab_pin.sym} 1020 -1230 0 0 {name=l9 lab=LOAD_B}
C {lab_pin.sym} 980 -1200 0 0 {name=l10 lab=SENSE}
C {lab_pin.sym} 1020 -1170 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 1020 -1200 0 0 {name=l12 lab=VSS}
T {8 um2 for matching} 940 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1200 0 0 {name=MLOADA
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -1170 0 0 {name=l13 lab=LOAD_A}
C {lab_pin.sym} 1380 -1200 0 0 {name=l14 lab=LOAD_A}
C {lab_pin.sym} 1420 -1230 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1420 -1200 0 0 {name=l16 lab=VDD}
T {lvt diode: input headroom} 1340 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1200 0 0 {name=MLOADB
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 -1170 0 0 {name=l17 lab=LOAD_B}
C {lab_pin.sym} 1780 -1200 0 0 {name=l18 lab=LOAD_B}
C {lab_pin.sym} 1820 -1230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1820 -1200 0 0 {name=l20 lab=VDD}
T {lvt diode: input headroom} 1740 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -1200 0 0 {name=MCOPYA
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 -1170 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 2180 -1200 0 0 {name=l22 lab=LOAD_A}
C {lab_pin.sym} 2220 -1230 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 2220 -1200 0 0 {name=l24 lab=VDD}
T {1:1 copy: loop margin} 2140 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -1200 0 0 {name=MCOPYB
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 -1170 0 0 {name=l25 lab=SINK}
C {lab_pin.sym} 2580 -1200 0 0 {name=l26 lab=LOAD_B}
C {lab_pin.sym} 2620 -1230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2620 -1200 0 0 {name=l28 lab=VDD}
T {1:1 copy: loop margin} 2540 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1200 0 0 {name=MSINKD
W=2
L=4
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
C {lab_pin.sym} 3020 -1230 0 0 {name=l29 lab=SINK}
C {lab_pin.sym} 2980 -1200 0 0 {name=l30 lab=SINK}
C {lab_pin.sym} 3020 -1170 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 3020 -1200 0 0 {name=l32 lab=VSS}
T {nfet mirror diode} 2940 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -940 0 0 {name=MSINK
W=2
L=4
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
C {lab_pin.sym} 220 -970 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 180 -940 0 0 {name=l34 lab=SINK}
C {lab_pin.sym} 220 -910 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 -940 0 0 {name=l36 lab=VSS}
T {nfet mirror output} 140 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -940 0 0 {name=MOUTN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -970 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 580 -940 0 0 {name=l38 lab=SAMPLE_T}
C {lab_pin.sym} 620 -910 0 0 {name=l39 lab=MIDN}
C {lab_pin.sym} 620 -940 0 0 {name=l40 lab=VSS}
T {n branch outer, lvt: lower range} 540 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -940 0 0 {name=MINNERN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -970 0 0 {name=l41 lab=MIDN}
C {lab_pin.sym} 980 -940 0 0 {name=l42 lab=SAMPLE_T}
C {lab_pin.sym} 1020 -910 0 0 {name=l43 lab=HOLD}
C {lab_pin.sym} 1020 -940 0 0 {name=l44 lab=VSS}
T {n branch inner, minimum for pedestal} 940 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -940 0 0 {name=MCLAMPN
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
C {lab_pin.sym} 1420 -910 0 0 {name=l45 lab=MIDN}
C {lab_pin.sym} 1380 -940 0 0 {name=l46 lab=SAMPLE_T}
C {lab_pin.sym} 1420 -970 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1420 -940 0 0 {name=l48 lab=VDD}
T {MIDN to VDD in hold: inner device reverse biased} 1340 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -940 0 0 {name=MOUTP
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -910 0 0 {name=l49 lab=MIDP}
C {lab_pin.sym} 1780 -940 0 0 {name=l50 lab=SAMPLE_B}
C {lab_pin.sym} 1820 -970 0 0 {name=l51 lab=OUT}
C {lab_pin.sym} 1820 -940 0 0 {name=l52 lab=VDD}
T {p branch outer: upper range, as the inner device} 1740 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -940 0 0 {name=MINNERP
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 -910 0 0 {name=l53 lab=HOLD}
C {lab_pin.sym} 2180 -940 0 0 {name=l54 lab=SAMPLE_B}
C {lab_pin.sym} 2220 -970 0 0 {name=l55 lab=MIDP}
C {lab_pin.sym} 2220 -940 0 0 {name=l56 lab=VDD}
T {p branch inner, regular Vt: off with HOLD only 0.35 V below VDD at fs, 70 C} 2140 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -940 0 0 {name=MCLAMPP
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
C {lab_pin.sym} 2620 -970 0 0 {name=l57 lab=MIDP}
C {lab_pin.sym} 2580 -940 0 0 {name=l58 lab=SAMPLE_B}
C {lab_pin.sym} 2620 -910 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2620 -940 0 0 {name=l60 lab=VSS}
T {MIDP to VSS in hold: inner device reverse biased} 2540 -895 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -680 0 0 {name=CHOLD model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -710 0 0 {name=l61 lab=HOLD}
C {lab_pin.sym} 200 -650 0 0 {name=l62 lab=VSS}
T {C_hold 0.5 pF, dominant pole} 140 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -680 0 0 {name=MFOLLOW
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
C {lab_pin.sym} 620 -650 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 580 -680 0 0 {name=l64 lab=HOLD}
C {lab_pin.sym} 620 -710 0 0 {name=l65 lab=GRAD}
C {lab_pin.sym} 620 -680 0 0 {name=l66 lab=GRAD}
T {lvt follower, own well} 540 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -680 0 0 {name=MSOURCE
W=2
L=4
nf=2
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
C {lab_pin.sym} 1020 -650 0 0 {name=l67 lab=GRAD}
C {lab_pin.sym} 980 -680 0 0 {name=l68 lab=PBIAS}
C {lab_pin.sym} 1020 -710 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1020 -680 0 0 {name=l70 lab=VDD}
T {two pbias units: 200 nA for the GRAD pole} 940 -635 0 0 0.2 0.2 {}
