v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -10 130 -10 130 220 -130 220 -130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=IN dir=in}
L 4 -150 10 -130 10 {}
T {IN} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=REF_TRACK dir=in}
L 4 -150 30 -130 30 {}
T {REF_TRACK} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=REF_EVAL dir=in}
L 4 -150 50 -130 50 {}
T {REF_EVAL} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=VMID dir=in}
L 4 -150 70 -130 70 {}
T {VMID} -125 64 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=ENABLE dir=in}
L 4 -150 90 -130 90 {}
T {ENABLE} -125 84 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=TRACK dir=in}
L 4 -150 110 -130 110 {}
T {TRACK} -125 104 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=TRACK_B dir=in}
L 4 -150 130 -130 130 {}
T {TRACK_B} -125 124 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=EVAL_B dir=in}
L 4 -150 150 -130 150 {}
T {EVAL_B} -125 144 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=TOP_OFF dir=in}
L 4 -150 170 -130 170 {}
T {TOP_OFF} -125 164 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=PRE dir=in}
L 4 -150 190 -130 190 {}
T {PRE} -125 184 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=FIRE dir=in}
L 4 -150 210 -130 210 {}
T {FIRE} -125 204 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ABOVE dir=out}
L 4 150 10 130 10 {}
T {ABOVE} 125 4 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=BELOW dir=out}
L 4 150 30 130 30 {}
T {BELOW} 125 24 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=VDD dir=inout}
L 4 150 50 130 50 {}
T {VDD} 125 44 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=VSS dir=inout}
L 4 150 70 130 70 {}
T {VSS} 125 64 0 1 0.2 0.2 {}
T {@symname} -60 225 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
