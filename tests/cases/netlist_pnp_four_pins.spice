.subckt core a vss
XQ1 vss vss a vss sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
.ends
