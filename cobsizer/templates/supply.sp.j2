{% from "preamble.sp.j2" import preamble with context -%}
* csa gain from the supply to the output, rendered by cobsizer render
{{ preamble(supply="dc {vdd} ac 1") }}
.control
op
ac dec 100 1k 100meg
let gain = mag(v(out))

* A cell that leaves out undriven gives an exact zero, which must print no figure.
if vecmin(gain) le 0
  echo "supply: out is not driven, no figure"
else
  let gain_db = db(gain)
  let inband = real(frequency) le 10.0001meg
  let psr_db = vecmax(gain_db - 1000*(1 - inband))
  let psr_wide_db = vecmax(gain_db)
  meas ac gain_10k_db find vdb(out) at=10k
  meas ac gain_1m_db find vdb(out) at=1meg
  meas ac gain_10m_db find vdb(out) at=10meg
  print psr_db psr_wide_db
end
.endc
.end
