* join_dummies, a mirror pair with shorted dummy devices at its ends
.subckt join_dummies IN OUT VDD VSS
X0 IN IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=1.75 l=45.04
C0 IN VSS 2.5e-15
C1 VDD VSS 1e-15
.ends join_dummies
