{% from "preamble.sp.j2" import preamble with context -%}
* csa output baseline shift under sensor leakage, rendered by cobsizer render
{{ preamble(stimulus="Ileak 0 in dc 0") }}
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
