v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 60 -60 80 {}
L 4 -30 60 -30 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=ikrum dir=in}
B 5 -32.5 77.5 -27.5 82.5 {name=ibias dir=in}
T {@symname} -80 -90 0 0 0.3 0.3 {}
T {@name} 80 -90 0 1 0.3 0.3 {}
T {in} -74 -27 0 0 0.2 0.2 {}
T {out} 74 -27 0 1 0.2 0.2 {}
T {vdd} -10 -56 0 0 0.2 0.2 {}
T {vss} -10 42 0 0 0.2 0.2 {}
T {ikrum} -66 56 3 0 0.2 0.2 {}
T {ibias} -36 56 3 0 0.2 0.2 {}
