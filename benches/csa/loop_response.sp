* csa loop probe's gain and phase written out for the datasheet's plot
Vdd vdd 0 {vdd}
Ib 0 ibias dc {ib}
Ik 0 ikrum dc {ik}
Cdet in 0 {cdet}
Cload out 0 {cload}
Iprobe 0 in dc 0 ac 1
Xdut in out vdd 0 ikrum ibias csa

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 10g
let gain = v(out)/v(in)
let gain_db = db(gain)
let phase_deg = cph(gain)*180/pi
wrdata loop_response.txt gain_db phase_deg
let low_gain_db = gain_db[0]
meas ac unity_hz when gain_db=0 fall=1
let gbw_mhz = unity_hz/1e6
print low_gain_db gbw_mhz
.endc
.end
