* ideal charge amplifier whose only noise is a 10 kOhm resistor in series with its input
.subckt csa in out vdd vss ikrum ibias
Rs in x 10k
E1 out 0 0 x 1e6
Cf in out 10f
Rf in out 1g noisy=0
Rb ibias 0 1meg noisy=0
Rk ikrum 0 1meg noisy=0
.ends
