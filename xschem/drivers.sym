v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 340 -130 340 -130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=AXIS dir=in}
L 4 -150 10 -130 10 {}
T {AXIS} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=INTEGRATE dir=in}
L 4 -150 30 -130 30 {}
T {INTEGRATE} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=RESET dir=in}
L 4 -150 50 -130 50 {}
T {RESET} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=SAMPLE_H dir=in}
L 4 -150 70 -130 70 {}
T {SAMPLE_H} -125 64 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=SAMPLE_V dir=in}
L 4 -150 90 -130 90 {}
T {SAMPLE_V} -125 84 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=STROBE dir=in}
L 4 -150 110 -130 110 {}
T {STROBE} -125 104 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=CLEAR dir=in}
L 4 -150 130 -130 130 {}
T {CLEAR} -125 124 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=AXIS_T dir=out}
L 4 150 10 130 10 {}
T {AXIS_T} 125 4 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=AXIS_B dir=out}
L 4 150 30 130 30 {}
T {AXIS_B} 125 24 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=INTEGRATE_T dir=out}
L 4 150 50 130 50 {}
T {INTEGRATE_T} 125 44 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=INTEGRATE_B dir=out}
L 4 150 70 130 70 {}
T {INTEGRATE_B} 125 64 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=RESET_T dir=out}
L 4 150 90 130 90 {}
T {RESET_T} 125 84 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=RESET_B dir=out}
L 4 150 110 130 110 {}
T {RESET_B} 125 104 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=SAMPLE_H_T dir=out}
L 4 150 130 130 130 {}
T {SAMPLE_H_T} 125 124 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=SAMPLE_H_B dir=out}
L 4 150 150 130 150 {}
T {SAMPLE_H_B} 125 144 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=SAMPLE_V_T dir=out}
L 4 150 170 130 170 {}
T {SAMPLE_V_T} 125 164 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=SAMPLE_V_B dir=out}
L 4 150 190 130 190 {}
T {SAMPLE_V_B} 125 184 0 1 0.2 0.2 {}
B 5 147.5 207.5 152.5 212.5 {name=STROBE_T dir=out}
L 4 150 210 130 210 {}
T {STROBE_T} 125 204 0 1 0.2 0.2 {}
B 5 147.5 227.5 152.5 232.5 {name=STROBE_B dir=out}
L 4 150 230 130 230 {}
T {STROBE_B} 125 224 0 1 0.2 0.2 {}
B 5 147.5 247.5 152.5 252.5 {name=CLEAR_T dir=out}
L 4 150 250 130 250 {}
T {CLEAR_T} 125 244 0 1 0.2 0.2 {}
B 5 147.5 267.5 152.5 272.5 {name=CLEAR_B dir=out}
L 4 150 270 130 270 {}
T {CLEAR_B} 125 264 0 1 0.2 0.2 {}
B 5 147.5 287.5 152.5 292.5 {name=VDD dir=inout}
L 4 150 290 130 290 {}
T {VDD} 125 284 0 1 0.2 0.2 {}
B 5 147.5 307.5 152.5 312.5 {name=VSS dir=inout}
L 4 150 310 130 310 {}
T {VSS} 125 304 0 1 0.2 0.2 {}
T {@symname} -60 345 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
