v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -20 -100 -20 {}
N 100 -20 140 -20 {}
N 0 -120 0 -80 {}
N 0 80 0 120 {}
N -60 80 -60 120 {}
N -30 80 -30 160 {}
C {designs/csa/csa.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -20 0 0 {name=l1 lab=pin_in}
C {lab_pin.sym} 140 -20 0 1 {name=l2 lab=pin_out}
C {lab_pin.sym} 0 -120 0 1 {name=l3 lab=pin_vdd}
C {lab_pin.sym} 0 120 0 1 {name=l4 lab=pin_vss}
C {lab_pin.sym} -60 120 0 0 {name=l5 lab=pin_ikrum}
C {lab_pin.sym} -30 160 0 0 {name=l6 lab=pin_ibias}
