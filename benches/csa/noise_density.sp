* csa noise density at the cr-rc shaper's output written out for the datasheet's plot
.param shaper_r={tau/1p}
Vdd vdd 0 {vdd}
Ib 0 ibias dc {ib}
Ik 0 ikrum dc {ik}
Cdet in 0 {cdet}
Cload out 0 {cload}
Iinj 0 in dc 0 ac 1
Xdut in out vdd 0 ikrum ibias csa

* ideal cr-rc shaper, noiseless
E1 b1 0 out 0 1
C1 b1 d1 1p
R1 d1 0 {shaper_r} noisy=0
E2 b2 0 d1 0 1
R2 b2 sh {shaper_r} noisy=0
C2 sh 0 1p

.control
set wr_singlescale
set wr_vecnames
noise v(sh) iinj dec 50 1k 1g
setplot noise1
let density = onoise_spectrum
wrdata noise_density.txt density
setplot noise2
let vnoise_uv = onoise_total*1e6
print vnoise_uv
.endc
.end
