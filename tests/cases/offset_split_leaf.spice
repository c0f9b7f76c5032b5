* two matched devices and a capacitor, as xschem writes them
.subckt pair_test INP INN OUTP OUTN TAIL VSS
XMA OUTP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB OUTN INN TAIL VSS sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=2
XMC OUTN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=2 nf=1 m=1
XCA OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends
