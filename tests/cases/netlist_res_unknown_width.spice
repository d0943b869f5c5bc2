.subckt core a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p00 L=10 mult=1 m=1
.ends
