** a hand-written cell with continuation lines and expressions as xschem writes them
.subckt csa in out vdd vss ikrum ibias
XM1 fold in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=24
+ nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" m=1
XCf in out sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 MF=1 m=1
.ends
