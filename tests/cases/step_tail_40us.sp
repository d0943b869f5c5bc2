* step measure case, a 25 mV step with a 40 us tail
Vdd vdd 0 1.8
Ib 0 ibias dc 0.5u
Ik 0 ikrum dc 10n
Rb ibias 0 1meg
Rk ikrum 0 1meg
Vref refp 0 dc 0 ac 1
Cref refp 0 10f
Bout out 0 v = 0.7 - 0.025*u(time-20n)*(exp(-(time-20n)/40u) - exp(-(time-20n)/5n))
Rout out 0 1meg
