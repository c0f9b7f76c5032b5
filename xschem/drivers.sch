v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=AXIS}
C {ipin.sym} -300 30 0 0 {name=p2 lab=INTEGRATE}
C {ipin.sym} -300 60 0 0 {name=p3 lab=RESET}
C {ipin.sym} -300 90 0 0 {name=p4 lab=SAMPLE_H}
C {ipin.sym} -300 120 0 0 {name=p5 lab=SAMPLE_V}
C {ipin.sym} -300 150 0 0 {name=p6 lab=STROBE}
C {ipin.sym} -300 180 0 0 {name=p7 lab=CLEAR}
C {opin.sym} -300 210 0 0 {name=p8 lab=AXIS_T}
C {opin.sym} -300 240 0 0 {name=p9 lab=AXIS_B}
C {opin.sym} -300 270 0 0 {name=p10 lab=INTEGRATE_T}
C {opin.sym} -300 300 0 0 {name=p11 lab=INTEGRATE_B}
C {opin.sym} -300 330 0 0 {name=p12 lab=RESET_T}
C {opin.sym} -300 360 0 0 {name=p13 lab=RESET_B}
C {opin.sym} -300 390 0 0 {name=p14 lab=SAMPLE_H_T}
C {opin.sym} -300 420 0 0 {name=p15 lab=SAMPLE_H_B}
C {opin.sym} -300 450 0 0 {name=p16 lab=SAMPLE_V_T}
C {opin.sym} -300 480 0 0 {name=p17 lab=SAMPLE_V_B}
C {opin.sym} -300 510 0 0 {name=p18 lab=STROBE_T}
C {opin.sym} -300 540 0 0 {name=p19 lab=STROBE_B}
C {opin.sym} -300 570 0 0 {name=p20 lab=CLEAR_T}
C {opin.sym} -300 600 0 0 {name=p21 lab=CLEAR_B}
C {iopin.sym} -300 630 0 0 {name=p22 lab=VDD}
C {iopin.sym} -300 660 0 0 {name=p23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN_axis_b
L=0.15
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=AXIS_B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=AXIS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {AXIS_B inverter: switch gates, edges of a few ns} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP_axis_b
L=0.15
W=2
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
C {lab_pin.sym} 20 190 0 0 {name=l5 lab=AXIS_B}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=AXIS}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VDD}
T {PMOS twice NMOS for equal edges} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN_axis_t
L=0.15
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
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=AXIS_T}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=AXIS_B}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=VSS}
T {AXIS_T inverter, same drive} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP_axis_t
L=0.15
W=2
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
C {lab_pin.sym} 20 510 0 0 {name=l13 lab=AXIS_T}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=AXIS_B}
C {lab_pin.sym} 20 450 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=VDD}
T {PMOS twice NMOS for equal edges} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MN_integrate_b
L=0.15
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
C {lab_pin.sym} 20 610 0 0 {name=l17 lab=INTEGRATE_B}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=INTEGRATE}
C {lab_pin.sym} 20 670 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l20 lab=VSS}
T {INTEGRATE_B inverter: switch gates, edges of a few ns} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP_integrate_b
L=0.15
W=2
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
C {lab_pin.sym} 20 830 0 0 {name=l21 lab=INTEGRATE_B}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=INTEGRATE}
C {lab_pin.sym} 20 770 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=VDD}
T {PMOS twice NMOS for equal edges} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN_integrate_t
L=0.15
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
C {lab_pin.sym} 20 930 0 0 {name=l25 lab=INTEGRATE_T}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=INTEGRATE_B}
C {lab_pin.sym} 20 990 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l28 lab=VSS}
T {INTEGRATE_T inverter, same drive} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MP_integrate_t
L=0.15
W=2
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
C {lab_pin.sym} 20 1150 0 0 {name=l29 lab=INTEGRATE_T}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=INTEGRATE_B}
C {lab_pin.sym} 20 1090 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 20 1120 0 0 {name=l32 lab=VDD}
T {PMOS twice NMOS for equal edges} 60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MN_reset_b
L=0.15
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
C {lab_pin.sym} 20 1250 0 0 {name=l33 lab=RESET_B}
C {lab_pin.sym} -20 1280 0 0 {name=l34 lab=RESET}
C {lab_pin.sym} 20 1310 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1280 0 0 {name=l36 lab=VSS}
T {RESET_B inverter: switch gates, edges of a few ns} 60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP_reset_b
L=0.15
W=2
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
C {lab_pin.sym} 20 1470 0 0 {name=l37 lab=RESET_B}
C {lab_pin.sym} -20 1440 0 0 {name=l38 lab=RESET}
C {lab_pin.sym} 20 1410 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l40 lab=VDD}
T {PMOS twice NMOS for equal edges} 60 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN_reset_t
L=0.15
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
C {lab_pin.sym} 20 1570 0 0 {name=l41 lab=RESET_T}
C {lab_pin.sym} -20 1600 0 0 {name=l42 lab=RESET_B}
C {lab_pin.sym} 20 1630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l44 lab=VSS}
T {RESET_T inverter, same drive} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP_reset_t
L=0.15
W=2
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
C {lab_pin.sym} 440 30 0 0 {name=l45 lab=RESET_T}
C {lab_pin.sym} 400 0 0 0 {name=l46 lab=RESET_B}
C {lab_pin.sym} 440 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l48 lab=VDD}
T {PMOS twice NMOS for equal edges} 480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MN_sample_h_b
L=0.15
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
C {lab_pin.sym} 440 130 0 0 {name=l49 lab=SAMPLE_H_B}
C {lab_pin.sym} 400 160 0 0 {name=l50 lab=SAMPLE_H}
C {lab_pin.sym} 440 190 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 440 160 0 0 {name=l52 lab=VSS}
T {SAMPLE_H_B inverter: switch gates, edges of a few ns} 480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=MP_sample_h_b
L=0.15
W=2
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
C {lab_pin.sym} 440 350 0 0 {name=l53 lab=SAMPLE_H_B}
C {lab_pin.sym} 400 320 0 0 {name=l54 lab=SAMPLE_H}
C {lab_pin.sym} 440 290 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 440 320 0 0 {name=l56 lab=VDD}
T {PMOS twice NMOS for equal edges} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=MN_sample_h_t
L=0.15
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
C {lab_pin.sym} 440 450 0 0 {name=l57 lab=SAMPLE_H_T}
C {lab_pin.sym} 400 480 0 0 {name=l58 lab=SAMPLE_H_B}
C {lab_pin.sym} 440 510 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 440 480 0 0 {name=l60 lab=VSS}
T {SAMPLE_H_T inverter, same drive} 480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MP_sample_h_t
L=0.15
W=2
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
C {lab_pin.sym} 440 670 0 0 {name=l61 lab=SAMPLE_H_T}
C {lab_pin.sym} 400 640 0 0 {name=l62 lab=SAMPLE_H_B}
C {lab_pin.sym} 440 610 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 440 640 0 0 {name=l64 lab=VDD}
T {PMOS twice NMOS for equal edges} 480 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MN_sample_v_b
L=0.15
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
C {lab_pin.sym} 440 770 0 0 {name=l65 lab=SAMPLE_V_B}
C {lab_pin.sym} 400 800 0 0 {name=l66 lab=SAMPLE_V}
C {lab_pin.sym} 440 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 440 800 0 0 {name=l68 lab=VSS}
T {SAMPLE_V_B inverter: switch gates, edges of a few ns} 480 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 960 0 0 {name=MP_sample_v_b
L=0.15
W=2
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
C {lab_pin.sym} 440 990 0 0 {name=l69 lab=SAMPLE_V_B}
C {lab_pin.sym} 400 960 0 0 {name=l70 lab=SAMPLE_V}
C {lab_pin.sym} 440 930 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 440 960 0 0 {name=l72 lab=VDD}
T {PMOS twice NMOS for equal edges} 480 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1120 0 0 {name=MN_sample_v_t
L=0.15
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
C {lab_pin.sym} 440 1090 0 0 {name=l73 lab=SAMPLE_V_T}
C {lab_pin.sym} 400 1120 0 0 {name=l74 lab=SAMPLE_V_B}
C {lab_pin.sym} 440 1150 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 440 1120 0 0 {name=l76 lab=VSS}
T {SAMPLE_V_T inverter, same drive} 480 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1280 0 0 {name=MP_sample_v_t
L=0.15
W=2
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
C {lab_pin.sym} 440 1310 0 0 {name=l77 lab=SAMPLE_V_T}
C {lab_pin.sym} 400 1280 0 0 {name=l78 lab=SAMPLE_V_B}
C {lab_pin.sym} 440 1250 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 440 1280 0 0 {name=l80 lab=VDD}
T {PMOS twice NMOS for equal edges} 480 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1440 0 0 {name=MN_strobe_b
L=0.15
W=2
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
C {lab_pin.sym} 440 1410 0 0 {name=l81 lab=STROBE_B}
C {lab_pin.sym} 400 1440 0 0 {name=l82 lab=STROBE}
C {lab_pin.sym} 440 1470 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 440 1440 0 0 {name=l84 lab=VSS}
T {STROBE_B inverter: drives four comparator clocks} 480 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=MP_strobe_b
L=0.15
W=4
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
C {lab_pin.sym} 440 1630 0 0 {name=l85 lab=STROBE_B}
C {lab_pin.sym} 400 1600 0 0 {name=l86 lab=STROBE}
C {lab_pin.sym} 440 1570 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 440 1600 0 0 {name=l88 lab=VDD}
T {PMOS twice NMOS for equal edges} 480 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN_strobe_t
L=0.15
W=2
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
C {lab_pin.sym} 860 -30 0 0 {name=l89 lab=STROBE_T}
C {lab_pin.sym} 820 0 0 0 {name=l90 lab=STROBE_B}
C {lab_pin.sym} 860 30 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l92 lab=VSS}
T {STROBE_T inverter, same drive} 900 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 160 0 0 {name=MP_strobe_t
L=0.15
W=4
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
C {lab_pin.sym} 860 190 0 0 {name=l93 lab=STROBE_T}
C {lab_pin.sym} 820 160 0 0 {name=l94 lab=STROBE_B}
C {lab_pin.sym} 860 130 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 860 160 0 0 {name=l96 lab=VDD}
T {PMOS twice NMOS for equal edges} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=MN_clear_b
L=0.15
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
C {lab_pin.sym} 860 290 0 0 {name=l97 lab=CLEAR_B}
C {lab_pin.sym} 820 320 0 0 {name=l98 lab=CLEAR}
C {lab_pin.sym} 860 350 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 860 320 0 0 {name=l100 lab=VSS}
T {CLEAR_B inverter: switch gates, edges of a few ns} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 480 0 0 {name=MP_clear_b
L=0.15
W=2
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
C {lab_pin.sym} 860 510 0 0 {name=l101 lab=CLEAR_B}
C {lab_pin.sym} 820 480 0 0 {name=l102 lab=CLEAR}
C {lab_pin.sym} 860 450 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 860 480 0 0 {name=l104 lab=VDD}
T {PMOS twice NMOS for equal edges} 900 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=MN_clear_t
L=0.15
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
C {lab_pin.sym} 860 610 0 0 {name=l105 lab=CLEAR_T}
C {lab_pin.sym} 820 640 0 0 {name=l106 lab=CLEAR_B}
C {lab_pin.sym} 860 670 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 860 640 0 0 {name=l108 lab=VSS}
T {CLEAR_T inverter, same drive} 900 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MP_clear_t
L=0.15
W=2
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
C {lab_pin.sym} 860 830 0 0 {name=l109 lab=CLEAR_T}
C {lab_pin.sym} 820 800 0 0 {name=l110 lab=CLEAR_B}
C {lab_pin.sym} 860 770 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 860 800 0 0 {name=l112 lab=VDD}
T {PMOS twice NMOS for equal edges} 900 780 0 0 0.2 0.2 {}
