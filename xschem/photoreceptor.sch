v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=PD}
C {opin.sym} -400 -360 0 0 {name=p2 lab=PR}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=PBIAS_PR}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mfb
L=4
W=4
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
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=PR}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {feedback: 16 um2 for PR matching, W/L 1 puts PR in 0.6 to 1.1 V} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mamp
L=2.7
W=6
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
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=PR}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {amplifier: 16 um2 for matching, W/L 2.2 centres PR between ss and ff} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=Mload1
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
C {lab_pin.sym} 420 -230 0 1 {name=l9 sig_type=std_logic lab=LOAD_MID}
C {lab_pin.sym} 380 -260 0 0 {name=l10 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 420 -290 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -260 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {load, upper half: two in series make 0.5 by 32 um (L max 20 um per device)} 460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -140 0 0 {name=Mload2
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
C {lab_pin.sym} 420 -110 0 1 {name=l13 sig_type=std_logic lab=PR}
C {lab_pin.sym} 380 -140 0 0 {name=l14 sig_type=std_logic lab=PBIAS_PR}
C {lab_pin.sym} 420 -170 0 1 {name=l15 sig_type=std_logic lab=LOAD_MID}
C {lab_pin.sym} 420 -140 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {load, lower half: strong inversion at 50 nA so its mismatch moves PD little} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 60 0 0 {name=Cf model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 30 0 1 {name=l17 sig_type=std_logic lab=PD}
C {lab_pin.sym} 400 90 0 1 {name=l18 sig_type=std_logic lab=PR}
T {C_f 30 fF: sets the loop phase margin, bottom plate on the driven PR node} 460 40 0 0 0.2 0.2 {}
