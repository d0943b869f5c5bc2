* csa step response written out for the datasheet's plot
.param tinj=20n
Vdd vdd 0 {vdd}
Ib 0 ibias dc {ib}
Ik 0 ikrum dc {ik}
Cdet in 0 {cdet}
Cload out 0 {cload}
Iinj 0 in dc 0 pulse(0 {q/0.9n} {tinj} 0.1n 0.1n 0.8n)
Xdut in out vdd 0 ikrum ibias csa

.control
set wr_singlescale
set wr_vecnames

* QUIESCENT POINT
op
let baseline_v = v(out)
set baseline = "$&baseline_v"
print baseline_v

* STEP
tran 0.02n 1.5u 0 0.25n
let peak_mv = vecmax($baseline - v(out))*1e3
wrdata step_waveform.txt v(out)
print peak_mv
.endc
.end
