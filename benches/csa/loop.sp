* csa open-loop gain by loop probe, rendered by cobsizer render
.param ib=0.5u ik=10n cdet=150f cload=50f
Vdd vdd 0 {vdd}
Ib 0 ibias dc {ib}
Ik 0 ikrum dc {ik}
Cdet in 0 {cdet}
Cload out 0 {cload}
Iprobe 0 in dc 0 ac 1
Xdut in out vdd 0 ikrum ibias csa
.control
ac dec 50 1k 10g
let loopdb = db(v(out)/v(in))
let gain_db = loopdb[0]
meas ac fu when loopdb=0 fall=1
let gbw_mhz = fu/1e6
print gain_db gbw_mhz
.endc
.end
