* csa output baseline shift under sensor leakage, rendered by cobsizer render
.param ib=0.5u ik=10n cdet=150f cload=50f
Vdd vdd 0 {vdd}
Ib 0 ibias dc {ib}
Ik 0 ikrum dc {ik}
Cdet in 0 {cdet}
Cload out 0 {cload}
Ileak 0 in dc 0
Xdut in out vdd 0 ikrum ibias csa
.control
op
let base0 = v(out)
set b0 = "$&base0"
alter ileak dc = 5n
op
let shift_mv = abs(v(out) - $b0)*1e3
print shift_mv
.endc
.end
