* tank on out fed from vdd through 60 kOhm, resonant at 9.50 MHz with the bench's 50 fF
.subckt csa in out vdd vss ikrum ibias
Rs vdd out 60k
Rp out vss 6.7k
Lt out vss 14u
Ct out vss 20p
Rin in vss 1meg
Rb ibias vss 1meg
Rk ikrum vss 1meg
.ends
