* join_port, two segments whose middle net is a port
.subckt join_port A MID B VSS
X0 A MID VSS sky130_fd_pr__res_xhigh_po w=1 l=10
X1 MID B VSS sky130_fd_pr__res_xhigh_po w=1 l=10
C0 MID VSS 1e-15
.ends join_port
