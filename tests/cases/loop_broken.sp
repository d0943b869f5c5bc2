* core gain with the loop broken by a large inductor and capacitor
Vdd vdd 0 {vdd}
Ib 0 ibias dc 0.5u
Ik 0 ikrum dc 10n
Cload out 0 50f
Lbreak out in 1e9
Cbreak in drive 1
Vdrive drive 0 dc 0 ac 1
Xdut in out vdd 0 ikrum ibias csa
.control
op
ac dec 10 1k 1meg
let loopdb = db(v(out)/v(in))
let gain_db = loopdb[0]
print gain_db
.endc
.end
