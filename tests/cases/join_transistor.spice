* join_transistor, a string whose second inner net also drives a gate
.subckt join_transistor A B VSS
X0 A n1 VSS sky130_fd_pr__res_xhigh_po w=1 l=10
X1 n1 tap VSS sky130_fd_pr__res_xhigh_po w=1 l=30
X2 tap B VSS sky130_fd_pr__res_xhigh_po w=1 l=10
X3 VSS tap out VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
C0 n1 VSS 4e-15
C1 tap VSS 1e-15
.ends join_transistor
