# Three corners of the CSA's limits: the sizing point and two slow corners that share one deck.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_rclow_1v62_m40"
process = "ss"
res = "low"
cap = "low"
vdd = 1.62
temp = -40

[[corner]]
name = "ss_rchigh_1v62_125"
process = "ss"
res = "high"
cap = "high"
vdd = 1.62
temp = 125
