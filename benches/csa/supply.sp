* csa gain from the supply to the output, rendered by cobsizer render
.param ib=0.5u ik=10n cdet=150f cload=50f
Vdd vdd 0 dc {vdd} ac 1
Ib 0 ibias dc {ib}
Ik 0 ikrum dc {ik}
Cdet in 0 {cdet}
Cload out 0 {cload}
Xdut in out vdd 0 ikrum ibias csa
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
