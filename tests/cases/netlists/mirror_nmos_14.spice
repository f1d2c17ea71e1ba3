* mirror_nmos_14, written by hinge_cells.netlist from its description for sky130
.subckt mirror_nmos_14 d0 d1 g s b
XMA1 d0 g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2
XMB1 d1 g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2
XMB2 d1 g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2
XMB3 d1 g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2
XMB4 d1 g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2
XMX1 s b b b sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XMX2 s b b b sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
.ends
