v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 30 0 0 {name=p2 lab=REF_TRACK}
C {ipin.sym} -300 60 0 0 {name=p3 lab=REF_EVAL}
C {ipin.sym} -300 90 0 0 {name=p4 lab=VMID}
C {ipin.sym} -300 120 0 0 {name=p5 lab=ENABLE}
C {ipin.sym} -300 150 0 0 {name=p6 lab=TRACK}
C {ipin.sym} -300 180 0 0 {name=p7 lab=TRACK_B}
C {ipin.sym} -300 210 0 0 {name=p8 lab=EVAL_B}
C {ipin.sym} -300 240 0 0 {name=p9 lab=TOP_OFF}
C {ipin.sym} -300 270 0 0 {name=p10 lab=PRE}
C {ipin.sym} -300 300 0 0 {name=p11 lab=FIRE}
C {opin.sym} -300 330 0 0 {name=p12 lab=ABOVE}
C {opin.sym} -300 360 0 0 {name=p13 lab=BELOW}
C {iopin.sym} -300 390 0 0 {name=p14 lab=VDD}
C {iopin.sym} -300 420 0 0 {name=p15 lab=VSS}
T {X = VMID + a (VMID - IN) and Y = VMID + a (REF_EVAL - REF_TRACK), where a is the division of C_x against the gate.} -300 -220 0 0 0 0.3 0.3 {}
T {ABOVE is high when IN - VMID exceeds REF_TRACK - REF_EVAL, and BELOW when it does not.} -300 -180 0 0 0 0.3 0.3 {}
T {The bottom plates follow IN and REF_TRACK only while ENABLE is high, and rest on VMID otherwise.} -300 -140 0 0 0 0.3 0.3 {}
T {Both plates carry the same switches and a hold cap of their own, so a kick that reaches them is common to both sides.} -300 -100 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C_x model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bx}
T {sampling cap, matched to C_y} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C_y model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l3 lab=y}
C {lab_pin.sym} 0 190 0 0 {name=l4 lab=by}
T {sampling cap, matched to C_x} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=C_bx model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l5 lab=bx}
C {lab_pin.sym} 0 350 0 0 {name=l6 lab=VSS}
T {holds the floating plate while firing} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C_by model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l7 lab=by}
C {lab_pin.sym} 0 510 0 0 {name=l8 lab=VSS}
T {holds the floating plate while firing} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MS_xn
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
C {lab_pin.sym} 20 610 0 0 {name=l9 lab=bx}
C {lab_pin.sym} -20 640 0 0 {name=l10 lab=TRACK}
C {lab_pin.sym} 20 670 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 20 640 0 0 {name=l12 lab=VSS}
T {track, full range} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MS_xp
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
C {lab_pin.sym} 20 770 0 0 {name=l13 lab=IN}
C {lab_pin.sym} -20 800 0 0 {name=l14 lab=TRACK_B}
C {lab_pin.sym} 20 830 0 0 {name=l15 lab=bx}
C {lab_pin.sym} 20 800 0 0 {name=l16 lab=VDD}
T {track, full range} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MS_xe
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
C {lab_pin.sym} 20 930 0 0 {name=l17 lab=VMID}
C {lab_pin.sym} -20 960 0 0 {name=l18 lab=EVAL_B}
C {lab_pin.sym} 20 990 0 0 {name=l19 lab=bx}
C {lab_pin.sym} 20 960 0 0 {name=l20 lab=VDD}
T {plate to VMID before firing} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MS_xr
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
C {lab_pin.sym} 20 1090 0 0 {name=l21 lab=VMID}
C {lab_pin.sym} -20 1120 0 0 {name=l22 lab=ENABLE}
C {lab_pin.sym} 20 1150 0 0 {name=l23 lab=bx}
C {lab_pin.sym} 20 1120 0 0 {name=l24 lab=VDD}
T {rest on VMID, off GRAD} 60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MS_yn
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
C {lab_pin.sym} 20 1250 0 0 {name=l25 lab=by}
C {lab_pin.sym} -20 1280 0 0 {name=l26 lab=TRACK}
C {lab_pin.sym} 20 1310 0 0 {name=l27 lab=REF_TRACK}
C {lab_pin.sym} 20 1280 0 0 {name=l28 lab=VSS}
T {same switches as X} 60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MS_yp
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
C {lab_pin.sym} 20 1410 0 0 {name=l29 lab=REF_TRACK}
C {lab_pin.sym} -20 1440 0 0 {name=l30 lab=TRACK_B}
C {lab_pin.sym} 20 1470 0 0 {name=l31 lab=by}
C {lab_pin.sym} 20 1440 0 0 {name=l32 lab=VDD}
T {same switches as X} 60 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MS_ye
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
C {lab_pin.sym} 20 1570 0 0 {name=l33 lab=REF_EVAL}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=EVAL_B}
C {lab_pin.sym} 20 1630 0 0 {name=l35 lab=by}
C {lab_pin.sym} 20 1600 0 0 {name=l36 lab=VDD}
T {plate to REF_EVAL before firing} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MS_yr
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
C {lab_pin.sym} 20 1730 0 0 {name=l37 lab=VMID}
C {lab_pin.sym} -20 1760 0 0 {name=l38 lab=ENABLE}
C {lab_pin.sym} 20 1790 0 0 {name=l39 lab=by}
C {lab_pin.sym} 20 1760 0 0 {name=l40 lab=VDD}
T {rest on VMID} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1920 0 0 {name=MS_xt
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
C {lab_pin.sym} 20 1890 0 0 {name=l41 lab=VMID}
C {lab_pin.sym} -20 1920 0 0 {name=l42 lab=TOP_OFF}
C {lab_pin.sym} 20 1950 0 0 {name=l43 lab=x}
C {lab_pin.sym} 20 1920 0 0 {name=l44 lab=VDD}
T {top plate on VMID} 60 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MS_yt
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
C {lab_pin.sym} 20 2050 0 0 {name=l45 lab=VMID}
C {lab_pin.sym} -20 2080 0 0 {name=l46 lab=TOP_OFF}
C {lab_pin.sym} 20 2110 0 0 {name=l47 lab=y}
C {lab_pin.sym} 20 2080 0 0 {name=l48 lab=VDD}
T {top plate on VMID} 60 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MI_x
W=4
L=0.5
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
C {lab_pin.sym} 500 -30 0 0 {name=l49 lab=p}
C {lab_pin.sym} 460 0 0 0 {name=l50 lab=x}
C {lab_pin.sym} 500 30 0 0 {name=l51 lab=s}
C {lab_pin.sym} 500 0 0 0 {name=l52 lab=VSS}
T {input pair, two fingers} 540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=MI_y
W=4
L=0.5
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
C {lab_pin.sym} 500 130 0 0 {name=l53 lab=q}
C {lab_pin.sym} 460 160 0 0 {name=l54 lab=y}
C {lab_pin.sym} 500 190 0 0 {name=l55 lab=s}
C {lab_pin.sym} 500 160 0 0 {name=l56 lab=VSS}
T {input pair, two fingers} 540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 320 0 0 {name=MT
W=2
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
C {lab_pin.sym} 500 290 0 0 {name=l57 lab=s}
C {lab_pin.sym} 460 320 0 0 {name=l58 lab=FIRE}
C {lab_pin.sym} 500 350 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 500 320 0 0 {name=l60 lab=VSS}
T {tail, fast} 540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 480 0 0 {name=MN_p
W=1
L=0.3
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
C {lab_pin.sym} 500 450 0 0 {name=l61 lab=op}
C {lab_pin.sym} 460 480 0 0 {name=l62 lab=oq}
C {lab_pin.sym} 500 510 0 0 {name=l63 lab=p}
C {lab_pin.sym} 500 480 0 0 {name=l64 lab=VSS}
T {latch} 540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 640 0 0 {name=MN_q
W=1
L=0.3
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
C {lab_pin.sym} 500 610 0 0 {name=l65 lab=oq}
C {lab_pin.sym} 460 640 0 0 {name=l66 lab=op}
C {lab_pin.sym} 500 670 0 0 {name=l67 lab=q}
C {lab_pin.sym} 500 640 0 0 {name=l68 lab=VSS}
T {latch} 540 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 800 0 0 {name=MP_p
W=1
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
C {lab_pin.sym} 500 770 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 460 800 0 0 {name=l70 lab=oq}
C {lab_pin.sym} 500 830 0 0 {name=l71 lab=op}
C {lab_pin.sym} 500 800 0 0 {name=l72 lab=VDD}
T {latch, lvt for 1.62 V} 540 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 960 0 0 {name=MP_q
W=1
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
C {lab_pin.sym} 500 930 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 460 960 0 0 {name=l74 lab=op}
C {lab_pin.sym} 500 990 0 0 {name=l75 lab=oq}
C {lab_pin.sym} 500 960 0 0 {name=l76 lab=VDD}
T {latch, lvt for 1.62 V} 540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1120 0 0 {name=MR_p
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
C {lab_pin.sym} 500 1090 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 460 1120 0 0 {name=l78 lab=PRE}
C {lab_pin.sym} 500 1150 0 0 {name=l79 lab=p}
C {lab_pin.sym} 500 1120 0 0 {name=l80 lab=VDD}
T {precharge} 540 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1280 0 0 {name=MR_q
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
C {lab_pin.sym} 500 1250 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 460 1280 0 0 {name=l82 lab=PRE}
C {lab_pin.sym} 500 1310 0 0 {name=l83 lab=q}
C {lab_pin.sym} 500 1280 0 0 {name=l84 lab=VDD}
T {precharge} 540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1440 0 0 {name=MR_op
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
C {lab_pin.sym} 500 1410 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 460 1440 0 0 {name=l86 lab=PRE}
C {lab_pin.sym} 500 1470 0 0 {name=l87 lab=op}
C {lab_pin.sym} 500 1440 0 0 {name=l88 lab=VDD}
T {precharge} 540 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1600 0 0 {name=MR_oq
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
C {lab_pin.sym} 500 1570 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 460 1600 0 0 {name=l90 lab=PRE}
C {lab_pin.sym} 500 1630 0 0 {name=l91 lab=oq}
C {lab_pin.sym} 500 1600 0 0 {name=l92 lab=VDD}
T {precharge} 540 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1760 0 0 {name=MN_above
W=1.5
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
C {lab_pin.sym} 500 1730 0 0 {name=l93 lab=ABOVE}
C {lab_pin.sym} 460 1760 0 0 {name=l94 lab=oq}
C {lab_pin.sym} 500 1790 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 500 1760 0 0 {name=l96 lab=VSS}
T {heavy, steadies the floating inputs} 540 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1920 0 0 {name=MP_above
W=3
L=0.5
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
C {lab_pin.sym} 500 1890 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 460 1920 0 0 {name=l98 lab=oq}
C {lab_pin.sym} 500 1950 0 0 {name=l99 lab=ABOVE}
C {lab_pin.sym} 500 1920 0 0 {name=l100 lab=VDD}
T {heavy, steadies the floating inputs} 540 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2080 0 0 {name=MN_below
W=1.5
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
C {lab_pin.sym} 500 2050 0 0 {name=l101 lab=BELOW}
C {lab_pin.sym} 460 2080 0 0 {name=l102 lab=op}
C {lab_pin.sym} 500 2110 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 500 2080 0 0 {name=l104 lab=VSS}
T {heavy, steadies the floating inputs} 540 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2240 0 0 {name=MP_below
W=3
L=0.5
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
C {lab_pin.sym} 500 2210 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 460 2240 0 0 {name=l106 lab=op}
C {lab_pin.sym} 500 2270 0 0 {name=l107 lab=BELOW}
C {lab_pin.sym} 500 2240 0 0 {name=l108 lab=VDD}
T {heavy, steadies the floating inputs} 540 2220 0 0 0.2 0.2 {}
