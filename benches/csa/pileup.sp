* csa second pulse against a lone one, for the pile-up
.param tinj=20n second=1 spacing_ns=300
.csparam injection={tinj}
Vdd vdd 0 {vdd}
Ib 0 ibias dc {ib}
Ik 0 ikrum dc {ik}
Cdet in 0 {cdet}
Cload out 0 {cload}
Iinj 0 in dc 0 pulse(0 {q/0.9n} {tinj} 0.1n 0.1n 0.8n)
Isecond 0 in dc 0 pulse(0 {second*q/0.9n} {tinj + spacing_ns*1n} 0.1n 0.1n 0.8n)
Xdut in out vdd 0 ikrum ibias csa

.control
set wr_singlescale
set wr_vecnames

* QUIESCENT POINT
op
let baseline_v = v(out)
set baseline = "$&baseline_v"
print baseline_v

* LONE PULSE
alterparam second = 0
reset
tran 0.05n 400n 0 0.25n
let lone_mv = vecmax($baseline - v(out))*1e3
set lone = "$&lone_mv"

* SPACING SWEEP
* The second peak is the greatest excursion from the quiescent baseline after the second
* injection, so the first pulse's residue counts in it. The peaks are kept in a list of words,
* because each reset starts a new plot without the vectors of the last one.
set spacings = ( 100 150 200 250 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200 )
set peaks = ( )
alterparam second = 1
foreach spacing $spacings
  alterparam spacing_ns = $spacing
  reset
  let stop = const.injection + $spacing*1e-9 + 200e-9
  tran 0.05n $&stop 0 0.25n
  let after = time ge const.injection + $spacing*1e-9
  let peak = vecmax(after*($baseline - v(out)))
  set peaks = ( $peaks "$&peak" )
end

* TABLE
setplot new
compose spacing_ns values $spacings
compose second_v values $peaks
wrdata pileup.txt second_v
let points = length(second_v)
let lone_mv = $lone
print lone_mv points
.endc
.end
