# The typical corner of the bandgap's limits alone, for the device characterisation's tests.

[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.8
temp = 27
