# The return corner carries a field the window does not know.

[[peak]]
name = "ss_rclow_1v62_m40"
gm1 = 240e-6
c_in = 177e-15
c_out = 60e-15
cf = 8.16e-15
cf_ref = 8.16e-15
c_par = 0.4e-15
c_ks = 7e-15
gain = 3000.0
slope = 1.44
temp_c = -40.0
cg13 = 1.2e-12
gm12_ratio = 0.63

[[return]]
name = "ss_rchigh_1v62_125"
gm1 = 150e-6
c_in = 177e-15
c_out = 60e-15
cf = 12.1e-15
cf_ref = 12.1e-15
c_par = 0.4e-15
c_ks = 7e-15
gain = 3000.0
slope = 1.44
temp_c = 125.0
cg13 = 1.1e-12
spare = 1
gm12_ratio = 0.63
