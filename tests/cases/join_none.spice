* join_none, a current mirror without resistors
.subckt join_none IN OUT VSS
X0 IN IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16
+ pd=8.58 as=1.16 ps=8.58 w=4 l=4
C0 IN VSS 2.5e-15
C1 OUT IN 3e-16
.ends join_none
