.subckt csa in out vdd vss ikrum ibias
XM1 fold in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2x4 nf=4 m=1
.ends
