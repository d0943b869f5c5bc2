* csa gain from the supply to the output written out for the datasheet's plot
Vdd vdd 0 dc {vdd} ac 1
Ib 0 ibias dc {ib}
Ik 0 ikrum dc {ik}
Cdet in 0 {cdet}
Cload out 0 {cload}
Xdut in out vdd 0 ikrum ibias csa

.control
set wr_singlescale
set wr_vecnames
op
ac dec 100 1k 100meg
let gain = mag(v(out))

* A cell that leaves out undriven gives an exact zero, which must print no figure.
if vecmin(gain) le 0
  echo "supply_gain: out is not driven, no figure"
else
  let gain_db = db(gain)
  wrdata supply_gain.txt gain_db
  let inband = real(frequency) le 10.0001meg
  let psr_db = vecmax(gain_db - 1000*(1 - inband))
  print psr_db
end
.endc
.end
