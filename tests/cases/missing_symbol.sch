v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {}
N 20 30 20 60 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_absent.sym} 200 0 0 0 {name=M2 L=0.5 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {ipin.sym} -20 0 0 0 {name=p1 lab=in}
C {opin.sym} 20 -60 0 0 {name=p2 lab=out}
C {iopin.sym} 20 60 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {iopin.sym} -100 100 0 0 {name=p5 lab=vdd}
C {ipin.sym} -100 140 0 0 {name=p6 lab=ikrum}
C {ipin.sym} -100 180 0 0 {name=p7 lab=ibias}
