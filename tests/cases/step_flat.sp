* step measure case, an output that never moves
Vdd vdd 0 1.8
Ib 0 ibias dc 0.5u
Ik 0 ikrum dc 10n
Rb ibias 0 1meg
Rk ikrum 0 1meg
Vref refp 0 dc 0 ac 1
Cref refp 0 10f
Vout out 0 dc 0.7
