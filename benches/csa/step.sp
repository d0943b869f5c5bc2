* csa step response
.param q=0.25f ib=0.5u ik=8n tinj=20n
Vdd vdd 0 {vdd}
Ib 0 ibias dc {ib}
Ik 0 ikrum dc {ik}
Cdet in 0 150f
Cload out 0 50f
Iinj 0 in dc 0 pulse(0 {q/0.9n} {tinj} 0.1n 0.1n 0.8n)
Xdut in out vdd 0 ikrum ibias csa
Vref refp 0 dc 0 ac 1
XCref refp 0 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 MF=1
.control
op
let power_uw = @vdd[dc]*(-i(vdd) + @ib[dc] + @ik[dc])*1e6
let baseline_v = v(out)
set base = "$&baseline_v"
print power_uw baseline_v
ac lin 1 1meg 1meg
let cref = imag(-i(vref))/(2*pi*1meg)
set cref = "$&cref"
tran 0.02n 3u 0 0.25n
let mag = abs(v(out) - $base)
let pk = vecmax(mag)
let peak_pct = 100*pk/(0.25f/$cref)
let peak_nominal_pct = 100*pk/25m
let th10 = 0.1*pk
let th90 = 0.9*pk
meas tran t10 when mag=$&th10 rise=1
meas tran t90 when mag=$&th90 rise=1
let rise_ns = (t90-t10)*1e9
let outside = mag gt 0.05*pk
let tlast = vecmax(outside*time)
let return_ns = (tlast - 20n)*1e9
print peak_pct peak_nominal_pct rise_ns return_ns
echo "cref = $cref"
wrdata step.dat v(out)
.endc
.end
