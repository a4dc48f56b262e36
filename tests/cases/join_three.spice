* join_three, one resistor drawn as three segments
.subckt join_three A B VSS
X0 A n1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10
X1 B gate A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 n2 n1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=20
X3 n2 B VSS sky130_fd_pr__res_xhigh_po w=1.41 l=30
C0 n1 VSS 6e-15
C1 n2 VSS 6e-15
C2 n1 n2 1.2e-15
C3 A n1 6e-16
C4 A B 1e-15
C5 gate VSS 2e-15
.ends join_three
