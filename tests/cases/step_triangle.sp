* step measure case, a 25 mV triangle with a 10 ns edge and a 500 ns return
Vdd vdd 0 1.8
Ib 0 ibias dc 0.5u
Ik 0 ikrum dc 10n
Rb ibias 0 1meg
Rk ikrum 0 1meg
Vref refp 0 dc 0 ac 1
Cref refp 0 10f
Vout out 0 pwl(0 0.7 20n 0.7 30n 0.675 530n 0.7)
