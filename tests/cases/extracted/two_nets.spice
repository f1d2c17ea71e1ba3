* two_nets, a small extracted netlist written for the parser's test
.subckt two_nets a b g
X0 a__t0 g b b sky130_fd_pr__nfet_01v8 w=1 l=0.5
R0 a a__t0 12.5
C0 a g 1.0f
C1 a__t0 b 0.5f
C2 b g 1.49f
C3 a a__t0 9f
c4 b 0 1e-16
.ends
