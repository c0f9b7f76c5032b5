v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -360 0 0 {name=p2 lab=NBIAS}
C {opin.sym} -400 -320 0 0 {name=p3 lab=PBIAS}
C {opin.sym} -400 -280 0 0 {name=p4 lab=PBIAS_PR}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_generic_m1.sym} -800 -300 0 0 {name=Rtie W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} -800 -330 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -800 -270 0 1 {name=l2 sig_type=std_logic lab=NBIAS}
T {metal tie: IREF and NBIAS are one net under two port names} -740 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -120 0 0 {name=Mnref1
L=4
W=1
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
C {lab_pin.sym} -580 -150 0 1 {name=l3 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -620 -120 0 0 {name=l4 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -580 -90 0 1 {name=l5 sig_type=std_logic lab=REF_1}
C {lab_pin.sym} -580 -120 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {reference diode: 3 by 3 units, unit W/L at nine times the area} -540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=Mnref2
L=4
W=1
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
C {lab_pin.sym} -580 -30 0 1 {name=l7 sig_type=std_logic lab=REF_1}
C {lab_pin.sym} -620 0 0 0 {name=l8 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -580 30 0 1 {name=l9 sig_type=std_logic lab=REF_2}
C {lab_pin.sym} -580 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {reference diode} -540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 120 0 0 {name=Mnref3
L=4
W=1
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
C {lab_pin.sym} -580 90 0 1 {name=l11 sig_type=std_logic lab=REF_2}
C {lab_pin.sym} -620 120 0 0 {name=l12 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -580 150 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 120 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {reference diode} -540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -120 0 0 {name=Mnref4
L=4
W=1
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
C {lab_pin.sym} -380 -150 0 1 {name=l15 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -420 -120 0 0 {name=l16 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -380 -90 0 1 {name=l17 sig_type=std_logic lab=REF_1}
C {lab_pin.sym} -380 -120 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {reference diode} -340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=Mnref5
L=4
W=1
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
C {lab_pin.sym} -380 -30 0 1 {name=l19 sig_type=std_logic lab=REF_1}
C {lab_pin.sym} -420 0 0 0 {name=l20 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -380 30 0 1 {name=l21 sig_type=std_logic lab=REF_2}
C {lab_pin.sym} -380 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {reference diode} -340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 120 0 0 {name=Mnref6
L=4
W=1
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
C {lab_pin.sym} -380 90 0 1 {name=l23 sig_type=std_logic lab=REF_2}
C {lab_pin.sym} -420 120 0 0 {name=l24 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -380 150 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 120 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {reference diode} -340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -120 0 0 {name=Mnref7
L=4
W=1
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
C {lab_pin.sym} -180 -150 0 1 {name=l27 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -220 -120 0 0 {name=l28 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -180 -90 0 1 {name=l29 sig_type=std_logic lab=REF_1}
C {lab_pin.sym} -180 -120 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {reference diode} -140 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=Mnref8
L=4
W=1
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
C {lab_pin.sym} -180 -30 0 1 {name=l31 sig_type=std_logic lab=REF_1}
C {lab_pin.sym} -220 0 0 0 {name=l32 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -180 30 0 1 {name=l33 sig_type=std_logic lab=REF_2}
C {lab_pin.sym} -180 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {reference diode} -140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=Mnref9
L=4
W=1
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
C {lab_pin.sym} -180 90 0 1 {name=l35 sig_type=std_logic lab=REF_2}
C {lab_pin.sym} -220 120 0 0 {name=l36 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -180 150 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 120 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {reference diode} -140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 300 0 0 {name=Cn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 270 0 1 {name=l39 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -600 330 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {about 200 fF: steadies NBIAS against the steering switch kicks} -540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mnp
L=4
W=1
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
C {lab_pin.sym} 420 -30 0 1 {name=l41 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l42 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {one unit: 100 nA into the PBIAS diode} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Mpdio
L=4
W=1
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
C {lab_pin.sym} 420 -170 0 1 {name=l45 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 380 -200 0 0 {name=l46 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 -230 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {PBIAS diode: the unit pfet at 100 nA} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=Cp model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l49 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 600 -170 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {about 1.6 pF to VDD, bottom plate on VDD: pfet sources ride the supply, and it outweighs the PBIAS wiring to VSS in the drawn core} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=Mnpr1
L=4
W=1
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
C {lab_pin.sym} 820 30 0 1 {name=l51 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 780 60 0 0 {name=l52 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 820 90 0 1 {name=l53 sig_type=std_logic lab=SINK_1}
C {lab_pin.sym} 820 60 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {50 nA sink: three strings of six units, half the unit W/L} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=Mnpr2
L=4
W=1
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
C {lab_pin.sym} 820 150 0 1 {name=l55 sig_type=std_logic lab=SINK_1}
C {lab_pin.sym} 780 180 0 0 {name=l56 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 820 210 0 1 {name=l57 sig_type=std_logic lab=SINK_2}
C {lab_pin.sym} 820 180 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {receptor load sink} 860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mnpr3
L=4
W=1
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
C {lab_pin.sym} 820 270 0 1 {name=l59 sig_type=std_logic lab=SINK_2}
C {lab_pin.sym} 780 300 0 0 {name=l60 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 820 330 0 1 {name=l61 sig_type=std_logic lab=SINK_3}
C {lab_pin.sym} 820 300 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {receptor load sink} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=Mnpr4
L=4
W=1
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
C {lab_pin.sym} 820 390 0 1 {name=l63 sig_type=std_logic lab=SINK_3}
C {lab_pin.sym} 780 420 0 0 {name=l64 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 820 450 0 1 {name=l65 sig_type=std_logic lab=SINK_4}
C {lab_pin.sym} 820 420 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {receptor load sink} 860 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 540 0 0 {name=Mnpr5
L=4
W=1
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
C {lab_pin.sym} 820 510 0 1 {name=l67 sig_type=std_logic lab=SINK_4}
C {lab_pin.sym} 780 540 0 0 {name=l68 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 820 570 0 1 {name=l69 sig_type=std_logic lab=SINK_5}
C {lab_pin.sym} 820 540 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {receptor load sink} 860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=Mnpr6
L=4
W=1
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
C {lab_pin.sym} 820 630 0 1 {name=l71 sig_type=std_logic lab=SINK_5}
C {lab_pin.sym} 780 660 0 0 {name=l72 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 820 690 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 660 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {receptor load sink} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=Mnpr7
L=4
W=1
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
C {lab_pin.sym} 1220 30 0 1 {name=l75 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 1180 60 0 0 {name=l76 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 90 0 1 {name=l77 sig_type=std_logic lab=SINK_1}
C {lab_pin.sym} 1220 60 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {receptor load sink} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=Mnpr8
L=4
W=1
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
C {lab_pin.sym} 1220 150 0 1 {name=l79 sig_type=std_logic lab=SINK_1}
C {lab_pin.sym} 1180 180 0 0 {name=l80 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 210 0 1 {name=l81 sig_type=std_logic lab=SINK_2}
C {lab_pin.sym} 1220 180 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {receptor load sink} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mnpr9
L=4
W=1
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
C {lab_pin.sym} 1220 270 0 1 {name=l83 sig_type=std_logic lab=SINK_2}
C {lab_pin.sym} 1180 300 0 0 {name=l84 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 330 0 1 {name=l85 sig_type=std_logic lab=SINK_3}
C {lab_pin.sym} 1220 300 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {receptor load sink} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=Mnpr10
L=4
W=1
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
C {lab_pin.sym} 1220 390 0 1 {name=l87 sig_type=std_logic lab=SINK_3}
C {lab_pin.sym} 1180 420 0 0 {name=l88 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 450 0 1 {name=l89 sig_type=std_logic lab=SINK_4}
C {lab_pin.sym} 1220 420 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {receptor load sink} 1260 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=Mnpr11
L=4
W=1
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
C {lab_pin.sym} 1220 510 0 1 {name=l91 sig_type=std_logic lab=SINK_4}
C {lab_pin.sym} 1180 540 0 0 {name=l92 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 570 0 1 {name=l93 sig_type=std_logic lab=SINK_5}
C {lab_pin.sym} 1220 540 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {receptor load sink} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=Mnpr12
L=4
W=1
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
C {lab_pin.sym} 1220 630 0 1 {name=l95 sig_type=std_logic lab=SINK_5}
C {lab_pin.sym} 1180 660 0 0 {name=l96 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 690 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 660 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {receptor load sink} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=Mnpr13
L=4
W=1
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
C {lab_pin.sym} 1620 30 0 1 {name=l99 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 1580 60 0 0 {name=l100 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1620 90 0 1 {name=l101 sig_type=std_logic lab=SINK_1}
C {lab_pin.sym} 1620 60 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {receptor load sink} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 180 0 0 {name=Mnpr14
L=4
W=1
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
C {lab_pin.sym} 1620 150 0 1 {name=l103 sig_type=std_logic lab=SINK_1}
C {lab_pin.sym} 1580 180 0 0 {name=l104 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1620 210 0 1 {name=l105 sig_type=std_logic lab=SINK_2}
C {lab_pin.sym} 1620 180 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {receptor load sink} 1660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Mnpr15
L=4
W=1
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
C {lab_pin.sym} 1620 270 0 1 {name=l107 sig_type=std_logic lab=SINK_2}
C {lab_pin.sym} 1580 300 0 0 {name=l108 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1620 330 0 1 {name=l109 sig_type=std_logic lab=SINK_3}
C {lab_pin.sym} 1620 300 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {receptor load sink} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 420 0 0 {name=Mnpr16
L=4
W=1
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
C {lab_pin.sym} 1620 390 0 1 {name=l111 sig_type=std_logic lab=SINK_3}
C {lab_pin.sym} 1580 420 0 0 {name=l112 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1620 450 0 1 {name=l113 sig_type=std_logic lab=SINK_4}
C {lab_pin.sym} 1620 420 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {receptor load sink} 1660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 540 0 0 {name=Mnpr17
L=4
W=1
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
C {lab_pin.sym} 1620 510 0 1 {name=l115 sig_type=std_logic lab=SINK_4}
C {lab_pin.sym} 1580 540 0 0 {name=l116 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1620 570 0 1 {name=l117 sig_type=std_logic lab=SINK_5}
C {lab_pin.sym} 1620 540 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {receptor load sink} 1660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=Mnpr18
L=4
W=1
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
C {lab_pin.sym} 1620 630 0 1 {name=l119 sig_type=std_logic lab=SINK_5}
C {lab_pin.sym} 1580 660 0 0 {name=l120 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1620 690 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 660 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {receptor load sink} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -560 0 0 {name=Mprdio1
L=16
W=0.5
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
C {lab_pin.sym} 820 -530 0 1 {name=l123 sig_type=std_logic lab=DIODE_1}
C {lab_pin.sym} 780 -560 0 0 {name=l124 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 820 -590 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -560 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {load diode: two strings of four, the W/L of the receptor load at four times its area} 860 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -440 0 0 {name=Mprdio2
L=16
W=0.5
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
C {lab_pin.sym} 820 -410 0 1 {name=l127 sig_type=std_logic lab=DIODE_2}
C {lab_pin.sym} 780 -440 0 0 {name=l128 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 820 -470 0 1 {name=l129 sig_type=std_logic lab=DIODE_1}
C {lab_pin.sym} 820 -440 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {receptor load diode} 860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=Mprdio3
L=16
W=0.5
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
C {lab_pin.sym} 820 -290 0 1 {name=l131 sig_type=std_logic lab=DIODE_3}
C {lab_pin.sym} 780 -320 0 0 {name=l132 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 820 -350 0 1 {name=l133 sig_type=std_logic lab=DIODE_2}
C {lab_pin.sym} 820 -320 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {receptor load diode} 860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=Mprdio4
L=16
W=0.5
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
C {lab_pin.sym} 820 -170 0 1 {name=l135 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 780 -200 0 0 {name=l136 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 820 -230 0 1 {name=l137 sig_type=std_logic lab=DIODE_3}
C {lab_pin.sym} 820 -200 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {receptor load diode} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=Mprdio5
L=16
W=0.5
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
C {lab_pin.sym} 1220 -530 0 1 {name=l139 sig_type=std_logic lab=DIODE_1}
C {lab_pin.sym} 1180 -560 0 0 {name=l140 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 1220 -590 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -560 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {receptor load diode} 1260 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -440 0 0 {name=Mprdio6
L=16
W=0.5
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
C {lab_pin.sym} 1220 -410 0 1 {name=l143 sig_type=std_logic lab=DIODE_2}
C {lab_pin.sym} 1180 -440 0 0 {name=l144 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 1220 -470 0 1 {name=l145 sig_type=std_logic lab=DIODE_1}
C {lab_pin.sym} 1220 -440 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {receptor load diode} 1260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=Mprdio7
L=16
W=0.5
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
C {lab_pin.sym} 1220 -290 0 1 {name=l147 sig_type=std_logic lab=DIODE_3}
C {lab_pin.sym} 1180 -320 0 0 {name=l148 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 1220 -350 0 1 {name=l149 sig_type=std_logic lab=DIODE_2}
C {lab_pin.sym} 1220 -320 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {receptor load diode} 1260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Mprdio8
L=16
W=0.5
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
C {lab_pin.sym} 1220 -170 0 1 {name=l151 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 1180 -200 0 0 {name=l152 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 1220 -230 0 1 {name=l153 sig_type=std_logic lab=DIODE_3}
C {lab_pin.sym} 1220 -200 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {receptor load diode} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -260 0 0 {name=Cpr model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -290 0 1 {name=l155 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 2100 -230 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {about 220 fF to VDD, bottom plate on VDD} 2160 -280 0 0 0.2 0.2 {}
