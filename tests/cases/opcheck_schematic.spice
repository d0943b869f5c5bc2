* csa as xschem writes it, with the sizes of opcheck_sizing.json
.subckt csa in out vdd vss ikrum ibias
*.PININFO in:I out:O vdd:B vss:B ikrum:I ibias:I
XM1 fold in vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=17 nf=4 m=1
XM2 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=15.84 nf=11 m=1
XM3 out vss fold fold sky130_fd_pr__pfet_01v8_hvt L=0.5 W=8 nf=2 m=1
XM4 out ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=3 nf=3 m=1
XCf in out sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=1
XM5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 m=1
XM6 pdiode ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=2 m=1
XM7 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=1.44 nf=1 m=1
XM8 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=1.44 nf=1 m=1
XM9 vref vref vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XM10 in vref ks vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XM11 kg out ks vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XM12 in kg vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 m=1
XM13 kg vdd kg kg sky130_fd_pr__pfet_01v8 L=5 W=30 nf=6 m=1
XM14 kg kg vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 m=1
XM15 ikrum ikrum vss vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 m=1
XM16 ks ikrum vss vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 m=1
XR17 pbias pdiode vdd sky130_fd_pr__res_xhigh_po_0p35 L=50 mult=1 m=1
XM18 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 L=15 W=15 nf=1 m=1
.ends
