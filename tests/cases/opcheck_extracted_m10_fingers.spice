* csa as Magic extracts it: renumbered devices, M1 and M3 in fingers, M10 in two fingers (one with
* drain and source swapped) beside two dummies, wiring capacitances
.subckt csa in out vdd vss ikrum ibias
X0 fold in vss vss sky130_fd_pr__nfet_01v8 ad=0.61625 pd=4.54 as=1.2325 ps=9.08 w=4.25 l=0.35
X1 vss in fold vss sky130_fd_pr__nfet_01v8 ad=0.61625 pd=4.54 as=0.61625 ps=4.54 w=4.25 l=0.35
X2 fold in vss vss sky130_fd_pr__nfet_01v8 ad=0.61625 pd=4.54 as=0.61625 ps=4.54 w=4.25 l=0.35
X3 vss in fold vss sky130_fd_pr__nfet_01v8 ad=1.2325 pd=9.08 as=0.61625 ps=4.54 w=4.25 l=0.35
X4 vdd pbias fold vdd sky130_fd_pr__pfet_01v8 ad=2.2968 pd=18.68 as=2.2968 ps=18.68 w=15.84 l=3 nf=11
X5 out vss fold fold sky130_fd_pr__pfet_01v8_hvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X6 fold vss out fold sky130_fd_pr__pfet_01v8_hvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X7 vss ibias out vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.87 as=0.435 ps=3.87 w=3 l=8 nf=3
X8 in out sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09
X9 vss ibias ibias vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X10 pdiode ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=8 nf=2
X11 vdd pdiode pdiode vdd sky130_fd_pr__pfet_01v8 ad=0.4176 pd=3.46 as=0.4176 ps=3.46 w=1.44 l=3
X12 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4176 pd=3.46 as=0.4176 ps=3.46 w=1.44 l=6
X13 vss vref vref vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X14 in vref ks vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X15 ks vref in vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X16 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X17 ks vss vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X18 kg out ks vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X19 vdd kg in vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X20 kg vdd kg kg sky130_fd_pr__pfet_01v8 ad=4.35 pd=32.9 as=4.35 ps=32.9 w=30 l=5 nf=6
X21 kg kg vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X22 vss ikrum ikrum vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
X23 ks ikrum vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
X24 pbias pdiode vdd sky130_fd_pr__res_xhigh_po_0p35 l=50
X25 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=15
Cw0 fold in 5.5637e-16
Cw1 fold out 3.6634e-16
Cw2 in vss 2.3e-15
Cw3 out vss 3.5e-15
Cw4 ks vss 1.3e-15
.ends
