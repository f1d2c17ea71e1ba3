* pair_nmos, written by hinge_cells.netlist from its description for sky130
.subckt pair_nmos da db ga gb s b
XPA1 da ga s b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2
XPA2 da ga s b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2
XPA3 da ga s b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2
XPA4 da ga s b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2
XPB1 db gb s b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2
XPB2 db gb s b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2
XPB3 db gb s b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2
XPB4 db gb s b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2
XPX1 s b b b sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XPX2 s b b b sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
.ends
