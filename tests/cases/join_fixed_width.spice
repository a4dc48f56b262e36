* join_fixed_width, a slow-switch RC whose resistor Magic names by its fixed width
.subckt join_fixed_width IN OUT VSS
X0 OUT IN VSS sky130_fd_pr__res_xhigh_po_0p35 l=499.79
X1 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 OUT VSS 1.2e-15
.ends join_fixed_width
