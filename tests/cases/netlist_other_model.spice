.subckt csa in out vdd vss ikrum ibias
XM1 fold in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24 nf=4 m=1
.ends
