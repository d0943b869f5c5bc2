* every pnp emitter and res_xhigh_po width of the kit, as xschem writes them
.subckt core a b vss
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQ2 vss vss b sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XR1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
XR2 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR3 n2 n3 vss sky130_fd_pr__res_xhigh_po_1p41 L=30 mult=1 m=1
XR4 n3 n4 vss sky130_fd_pr__res_xhigh_po_2p85 L=40 mult=1 m=1
XR5 n4 b vss sky130_fd_pr__res_xhigh_po_5p73 L=50.5 mult=1 m=1
.ends
