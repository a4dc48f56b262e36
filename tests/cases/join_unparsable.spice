* join_unparsable, a capacitor without a value
.subckt join_unparsable A B VSS
X0 A n1 VSS sky130_fd_pr__res_xhigh_po w=1 l=10
X1 n1 B VSS sky130_fd_pr__res_xhigh_po w=1 l=10
C0 n1 VSS
.ends join_unparsable
