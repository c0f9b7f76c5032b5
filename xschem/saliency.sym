v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 200 -130 200 -130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=GRAD_H dir=in}
L 4 -150 10 -130 10 {}
T {GRAD_H} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=GRAD_V dir=in}
L 4 -150 30 -130 30 {}
T {GRAD_V} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=VMID dir=in}
L 4 -150 50 -130 50 {}
T {VMID} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=VTH dir=in}
L 4 -150 70 -130 70 {}
T {VTH} -125 64 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=AXIS_T dir=in}
L 4 -150 90 -130 90 {}
T {AXIS_T} -125 84 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=SAMPLE_V_B dir=in}
L 4 -150 110 -130 110 {}
T {SAMPLE_V_B} -125 104 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=STROBE_T dir=in}
L 4 -150 130 -130 130 {}
T {STROBE_T} -125 124 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=STROBE_B dir=in}
L 4 -150 150 -130 150 {}
T {STROBE_B} -125 144 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=CLEAR_T dir=in}
L 4 -150 170 -130 170 {}
T {CLEAR_T} -125 164 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=CLEAR_B dir=in}
L 4 -150 190 -130 190 {}
T {CLEAR_B} -125 184 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=SAL dir=out}
L 4 150 10 130 10 {}
T {SAL} 125 4 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=VDD dir=inout}
L 4 150 30 130 30 {}
T {VDD} 125 24 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=VSS dir=inout}
L 4 150 50 130 50 {}
T {VSS} 125 44 0 1 0.2 0.2 {}
T {@symname} -60 205 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
