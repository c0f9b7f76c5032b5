v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 500 100 500 {}
L 4 -100 -20 -100 500 {}
L 4 100 -20 100 500 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 60 -50 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=PR_LEFT dir=in}
T {PR_LEFT} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=PR_RIGHT dir=in}
T {PR_RIGHT} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PR_UP dir=in}
T {PR_UP} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PR_DOWN dir=in}
T {PR_DOWN} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VMID dir=in}
T {VMID} -95 74 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=INT dir=out}
T {INT} 95 -6 0 1 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=AXIS_T dir=in}
T {AXIS_T} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=AXIS_B dir=in}
T {AXIS_B} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=INTEGRATE_T dir=in}
T {INTEGRATE_T} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=INTEGRATE_B dir=in}
T {INTEGRATE_B} -95 154 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=RESET_T dir=in}
T {RESET_T} -95 174 0 0 0.15 0.15 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=RESET_B dir=in}
T {RESET_B} -95 194 0 0 0.15 0.15 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=TRIM_H4 dir=in}
T {TRIM_H4} -95 214 0 0 0.15 0.15 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=TRIM_H3 dir=in}
T {TRIM_H3} -95 234 0 0 0.15 0.15 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=TRIM_H2 dir=in}
T {TRIM_H2} -95 254 0 0 0.15 0.15 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=TRIM_H1 dir=in}
T {TRIM_H1} -95 274 0 0 0.15 0.15 {}
L 4 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=TRIM_H0 dir=in}
T {TRIM_H0} -95 294 0 0 0.15 0.15 {}
L 4 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=TRIM_V4 dir=in}
T {TRIM_V4} -95 314 0 0 0.15 0.15 {}
L 4 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=TRIM_V3 dir=in}
T {TRIM_V3} -95 334 0 0 0.15 0.15 {}
L 4 -120 360 -100 360 {}
B 5 -122.5 357.5 -117.5 362.5 {name=TRIM_V2 dir=in}
T {TRIM_V2} -95 354 0 0 0.15 0.15 {}
L 4 -120 380 -100 380 {}
B 5 -122.5 377.5 -117.5 382.5 {name=TRIM_V1 dir=in}
T {TRIM_V1} -95 374 0 0 0.15 0.15 {}
L 4 -120 400 -100 400 {}
B 5 -122.5 397.5 -117.5 402.5 {name=TRIM_V0 dir=in}
T {TRIM_V0} -95 394 0 0 0.15 0.15 {}
L 4 -120 420 -100 420 {}
B 5 -122.5 417.5 -117.5 422.5 {name=NBIAS dir=in}
T {NBIAS} -95 414 0 0 0.15 0.15 {}
L 4 -120 440 -100 440 {}
B 5 -122.5 437.5 -117.5 442.5 {name=PBIAS dir=in}
T {PBIAS} -95 434 0 0 0.15 0.15 {}
L 4 -120 460 -100 460 {}
B 5 -122.5 457.5 -117.5 462.5 {name=VDD dir=inout}
T {VDD} -95 454 0 0 0.15 0.15 {}
L 4 -120 480 -100 480 {}
B 5 -122.5 477.5 -117.5 482.5 {name=VSS dir=inout}
T {VSS} -95 474 0 0 0.15 0.15 {}
