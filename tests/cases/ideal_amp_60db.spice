* single-pole transconductance amplifier, 1000 V/V with a 1 MOhm, 1.5915 pF output
.subckt csa in out vdd vss ikrum ibias
G1 out 0 in 0 1m
R1 out 0 1meg
C1 out 0 1.5915p
Rf in out 1g
Rb ibias 0 1meg
Rk ikrum 0 1meg
.ends
