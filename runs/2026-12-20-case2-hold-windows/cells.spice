* written by signoff sim: the cells of its hold bench run, from build/sky130/spice/peakdet.spice (hinge_cells.netlist)
* peakdet
.subckt peakdet vdd vss in out ibias vrst wr rd rst
XBNA1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XBNA2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XBNB1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XBNB2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XBNC1 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XBNC2 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XBNX1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XBNX2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XBPA1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XBPA2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XBPB1 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XBPB2 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XBPC1 lh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XBPC2 lh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XBPD1 fv vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XBPD2 fv vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XBPX1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
XBPX2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
XPCB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XNCB vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
XAINA1 aftr ch atn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
XAINA2 aftr ch atn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
XAINB1 aftl nn atn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
XAINB2 aftl nn atn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
XAINX1 atn vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
XAINX2 atn vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
XAIPA1 afbr ch atp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2
XAIPA2 afbr ch atp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2
XAIPB1 afbl nn atp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2
XAIPB2 afbl nn atp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2
XAIPX1 atp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
XAIPX2 atp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
XAMPA1 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA2 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA3 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA4 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA5 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA6 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA7 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA8 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA9 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA10 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA11 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA12 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA13 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA14 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA15 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA16 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA17 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPA18 aftl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB1 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB2 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB3 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB4 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB5 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB6 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB7 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB8 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB9 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB10 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB11 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB12 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB13 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB14 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB15 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB16 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB17 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPB18 aftr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC1 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC2 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC3 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC4 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC5 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC6 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC7 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC8 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC9 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC10 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC11 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPC12 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD1 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD2 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD3 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD4 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD5 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD6 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD7 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD8 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD9 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD10 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD11 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD12 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD13 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD14 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD15 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD16 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD17 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD18 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD19 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD20 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD21 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD22 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD23 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPD24 aos vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XAMPX1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
XAMPX2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
XAMFA1 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA2 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA3 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA4 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA5 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA6 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA7 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA8 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA9 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA10 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA11 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA12 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA13 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA14 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA15 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA16 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA17 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFA18 afbl axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB1 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB2 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB3 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB4 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB5 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB6 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB7 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB8 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB9 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB10 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB11 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB12 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB13 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB14 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB15 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB16 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB17 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFB18 afbr axl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XAMFX1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XAMFX2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XANT atn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 m=12
XAPC1 axl vcp aftl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
XAPC2 x vcp aftr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
XANC1 axl vcn afbl vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XANC2 x vcn afbr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XANO out xo vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4
XAPO out rdb aos vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XANZ xo rd anz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1
XACC anz out sky130_fd_pr__cap_mim_m3_1 w=20.04 l=20.04
XXON x rd xo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XXOP x rdb xo vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XXOK xo rdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XOPN out rst lh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XOPP out rstb lh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XISN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XISP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XLR lh lh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
XLF fv lh lift vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XLS lift fv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XCF fv vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCL lift vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XWA1 dn dn lift vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=2
XWA2 dn dn lift vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=2
XWB1 md dn lift vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=2
XWB2 md dn lift vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=2
XWX1 lift vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.8 nf=1
XWX2 lift vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.8 nf=1
XKA1 md md vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=2
XKB1 m1d md vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=2
XKB2 m1d md vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=2
XKX1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
XKX2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
XXSN x wr dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XXSP x wrb dn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XXP dn wrb lift vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XXF vdd lh x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XCLP md release vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XS1AP m1d rd mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XS1AN m1d rdb mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XS1BP mid wrb ch vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2
XS1BN mid wr ch vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2
XS1DP ch wr ch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XS1DN ch wrb ch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XTMN mid rd out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XTMP mid rdb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
XPU1 md vbp pu1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XPU2 pu1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XRSW x rd xs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRS1 xs ibias rs1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XRS2 rs1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
XR1 ch rst midr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XR2 midr rst vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XRM mid rst midr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XTRN midr rd out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XTRP midr rdb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
XTIN nn rdb in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XTIP nn rd in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XTON nn rd out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XTOP nn rdb out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XIWN wrb wr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XIWP wrb wr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XIRN rdb rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XIRP rdb rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XSS1 slow vbp ss1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XSS2 ss1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2
XSSP release wrb slow vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XSSN release wrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XCS release vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCH ch vss sky130_fd_pr__cap_mim_m3_1 w=22.365 l=22.365
.ends peakdet
