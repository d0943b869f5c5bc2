* resistive divider from vdd to out, gain 0.1 at every frequency
.subckt csa in out vdd vss ikrum ibias
R1 vdd out 9k
R2 out vss 1k
Rin in vss 1meg
Rb ibias vss 1meg
Rk ikrum vss 1meg
.ends
