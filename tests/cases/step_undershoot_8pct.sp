* step measure case, a 25 mV peak, then an 8 % undershoot that returns slowly
Vdd vdd 0 1.8
Ib 0 ibias dc 0.5u
Ik 0 ikrum dc 10n
Rb ibias 0 1meg
Rk ikrum 0 1meg
Vref refp 0 dc 0 ac 1
Cref refp 0 10f
Vout out 0 pwl(0 0.7 20n 0.7 30n 0.675 300n 0.702 1300n 0.7)
