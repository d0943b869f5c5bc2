* tank on out fed from vdd through 54 kOhm, resonant at 10.48 MHz with the bench's 50 fF
.subckt csa in out vdd vss ikrum ibias
Rs vdd out 54k
Rp out vss 6k
Lt out vss 11.5u
Ct out vss 20p
Rin in vss 1meg
Rb ibias vss 1meg
Rk ikrum vss 1meg
.ends
