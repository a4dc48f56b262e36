* join_interleaved, two matched resistors drawn as alternating segments, with a dummy string
.subckt join_interleaved VA VB VSS
X0 VA a1 VSS sky130_fd_pr__res_xhigh_po w=1.75 l=40
X1 VB b1 VSS sky130_fd_pr__res_xhigh_po w=1.75 l=40
X2 a1 a2 VSS sky130_fd_pr__res_xhigh_po w=1.75 l=40
X3 b1 b2 VSS sky130_fd_pr__res_xhigh_po w=1.75 l=40
X4 a2 VSS VSS sky130_fd_pr__res_xhigh_po w=1.75 l=40
X5 b2 VSS VSS sky130_fd_pr__res_xhigh_po w=1.75 l=20
X6 VSS d1 VSS sky130_fd_pr__res_xhigh_po w=1.75 l=40
X7 d1 VSS VSS sky130_fd_pr__res_xhigh_po w=1.75 l=40
Cw0 a1 b1 1e-15
Cw1 a2 VSS 4e-15
Cw2 VA VB 3e-16
Cw3 d1 VSS 5e-16
.ends join_interleaved
