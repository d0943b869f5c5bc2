{% from "preamble.sp.j2" import preamble with context -%}
* csa equivalent noise charge with {{ shaper_tau | scaled("n") }}s cr-rc weighting, rendered by cobsizer render
{{ preamble(with_charge=true, parameters="tau=" ~ shaper_tau | scaled("n"),
            stimulus="Iinj 0 in dc 0 ac 1 pulse(0 {q/0.9n} 20n 0.1n 0.1n 0.8n)") }}

* ideal cr-rc shaper, noiseless
E1 b1 0 out 0 1
C1 b1 d1 1p
R1 d1 0 {tau/1p} noisy=0
E2 b2 0 d1 0 1
R2 b2 sh {tau/1p} noisy=0
C2 sh 0 1p

.control
noise v(sh) iinj dec 50 1k 1g
setplot noise2
let vnoise = onoise_total
set vn = "$&vnoise"
tran 0.05n 1u 0 0.5n
let pk = vecmax(abs(v(sh) - v(sh)[0]))
let vnoise_uv = $vn*1e6
* The charge is written here as well as in q, because a control block cannot read a .param
* and the measure tests run this block on circuits of their own.
let charge = {{ charge | scaled("f") }}
let enc_e = $vn/(pk/(charge/1.602176634e-19))
print vnoise_uv enc_e
.endc
.end
