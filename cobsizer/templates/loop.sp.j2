{% from "preamble.sp.j2" import preamble with context -%}
* csa open-loop gain by loop probe, rendered by cobsizer render
{{ preamble(stimulus="Iprobe 0 in dc 0 ac 1") }}
.control
ac dec 50 1k 10g
let loopdb = db(v(out)/v(in))
let gain_db = loopdb[0]
meas ac fu when loopdb=0 fall=1
let gbw_mhz = fu/1e6
print gain_db gbw_mhz
.endc
.end
