* pmos_ring, written by hinge_cells.netlist from its description for sky130
.subckt pmos_ring d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=2
.ends
