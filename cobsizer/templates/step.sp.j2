{% from "preamble.sp.j2" import preamble with context -%}
* csa step response to {{ charge | scaled("f") }}C of holes, rendered by cobsizer render
{{ preamble(with_charge=true, parameters="tinj=20n", stimulus="Iinj 0 in dc 0 pulse(0 {q/0.9n} {tinj} 0.1n 0.1n 0.8n)") }}

* reference cf, the specified 10 fF mim at this corner
Vref refp 0 dc 0 ac 1
XCref refp 0 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 MF=1

.control
* QUIESCENT POINT
op
let power_uw = @vdd[dc]*(-i(vdd) + @ib[dc] + @ik[dc])*1e6
let baseline_v = v(out)
set baseline = "$&baseline_v"
print power_uw baseline_v

* REFERENCE CAPACITANCE
ac lin 1 1meg 1meg
let cref_ff = imag(-i(vref))/(2*pi*1meg)*1e15
set cref = "$&cref_ff"

* STEP
tran 0.02n 3u 0 0.25n
let excursion = abs(v(out) - $baseline)
let peak = vecmax(excursion)
* The charge is written here as well as in q, because a control block cannot read a .param
* and the measure tests run this block on circuits of their own.
let charge = {{ charge | scaled("f") }}
let peak_pct = 100*peak/(charge/($cref*1f))
let peak_nominal_pct = 100*peak/(charge/10f)
let level10 = 0.1*peak
let level90 = 0.9*peak
meas tran t10 when excursion=$&level10 rise=1
meas tran t90 when excursion=$&level90 rise=1
let rise_ns = (t90 - t10)*1e9

* RETURN, from vectors
* The last sample outside the 5 % band is found from the vectors, because a measure on the last
* crossing can return the leading edge or fail. A run that ends outside the band reports its length.
let outside = excursion gt 0.05*peak
let last_outside = vecmax(outside*time)
let run_end = vecmax(time)
let return_ns = (last_outside - 20n)*1e9
let cref_ff = $cref
if last_outside ge run_end
  let return_ns = run_end*1e9
end
if last_outside le 20n
  let return_ns = run_end*1e9
end
print peak_pct peak_nominal_pct rise_ns return_ns cref_ff
.endc
.end
