* ideal amplifier with 1 MOhm from out to in, so that leakage moves out by 1 mV per nA
.subckt csa in out vdd vss ikrum ibias
E1 out 0 0 in 1e6
Rf in out 1meg
Rb ibias 0 1meg
Rk ikrum 0 1meg
.ends
