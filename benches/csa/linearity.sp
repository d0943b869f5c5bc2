* csa peak against the charge, for the linear range
.param tinj=20n scale=1
Vdd vdd 0 {vdd}
Ib 0 ibias dc {ib}
Ik 0 ikrum dc {ik}
Cdet in 0 {cdet}
Cload out 0 {cload}
Iinj 0 in dc 0 pulse(0 {scale*q/0.9n} {tinj} 0.1n 0.1n 0.8n)
Xdut in out vdd 0 ikrum ibias csa

.control
set wr_singlescale
set wr_vecnames

* QUIESCENT POINT
op
let baseline_v = v(out)
set baseline = "$&baseline_v"
print baseline_v

* CHARGE SWEEP
* The charges are multiples of q, and the first is the small-charge reference. The peaks are kept
* in a list of words, because each reset starts a new plot without the vectors of the last one.
set scales = ( 0.25 0.5 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 )
set peaks = ( )
foreach scale $scales
  alterparam scale = $scale
  reset
  tran 0.05n 400n 0 0.25n
  let peak = vecmax($baseline - v(out))
  set peaks = ( $peaks "$&peak" )
end

* TABLE
setplot new
compose scale values $scales
compose peak_v values $peaks
wrdata linearity.txt peak_v
let points = length(peak_v)
print points
.endc
.end
