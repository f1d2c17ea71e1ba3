* mim_unit, written by hinge_cells.netlist from its description for sky130
.subckt mim_unit top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
