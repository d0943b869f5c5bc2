* a cell that leaves out undriven
.subckt csa in out vdd vss ikrum ibias
R1 vdd vss 10k
Rin in vss 1meg
Rb ibias vss 1meg
Rk ikrum vss 1meg
.ends
