.subckt core a vss
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W1p00L1p00 m=1
.ends
