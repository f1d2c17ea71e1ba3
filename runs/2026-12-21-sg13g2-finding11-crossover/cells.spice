* peakdet, written by hinge_cells.netlist from its description for sg13g2
.subckt peakdet vdd vss in out ibias vrst wr rd rst
XBNA1 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=2
XBNA2 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=2
XBNB1 vbp ibias vss vss sg13_lv_nmos w=2u l=2u ng=2
XBNB2 vbp ibias vss vss sg13_lv_nmos w=2u l=2u ng=2
XBNC1 vcp ibias vss vss sg13_lv_nmos w=2u l=2u ng=2
XBNC2 vcp ibias vss vss sg13_lv_nmos w=2u l=2u ng=2
XBNX1 vss vss vss vss sg13_lv_nmos w=1u l=2u ng=1
XBNX2 vss vss vss vss sg13_lv_nmos w=1u l=2u ng=1
XBPA1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XBPA2 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XBPB1 vcn vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XBPB2 vcn vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XBPC1 lh vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XBPC2 lh vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XBPD1 fv vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XBPD2 fv vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XBPX1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XBPX2 vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XPCB vcp vcp vdd vdd sg13_lv_pmos w=0.42u l=4u ng=1
XNCB vcn vcn vss vss sg13_lv_nmos w=0.42u l=4u ng=1
XAINA1 aftr ch atn vss sg13_lv_nmos w=4u l=0.25u ng=2
XAINA2 aftr ch atn vss sg13_lv_nmos w=4u l=0.25u ng=2
XAINB1 aftl nn atn vss sg13_lv_nmos w=4u l=0.25u ng=2
XAINB2 aftl nn atn vss sg13_lv_nmos w=4u l=0.25u ng=2
XAINX1 atn vss vss vss sg13_lv_nmos w=2u l=0.25u ng=1
XAINX2 atn vss vss vss sg13_lv_nmos w=2u l=0.25u ng=1
XAIPA1 afbr ch atp vdd sg13_lv_pmos w=4u l=0.25u ng=2
XAIPA2 afbr ch atp vdd sg13_lv_pmos w=4u l=0.25u ng=2
XAIPB1 afbl nn atp vdd sg13_lv_pmos w=4u l=0.25u ng=2
XAIPB2 afbl nn atp vdd sg13_lv_pmos w=4u l=0.25u ng=2
XAIPX1 atp vdd vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1
XAIPX2 atp vdd vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1
XAMPA1 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPA2 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPA3 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPA4 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPA5 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPA6 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPA7 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPA8 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPA9 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPA10 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPA11 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPA12 aftl vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB1 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB2 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB3 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB4 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB5 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB6 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB7 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB8 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB9 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB10 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB11 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPB12 aftr vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPC1 atp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPC2 atp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPC3 atp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPC4 atp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPC5 atp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPC6 atp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPC7 atp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPC8 atp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD1 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD2 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD3 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD4 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD5 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD6 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD7 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD8 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD9 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD10 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD11 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD12 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD13 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD14 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD15 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD16 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD17 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPD18 aos vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XAMPX1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XAMPX2 vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XAMFA1 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFA2 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFA3 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFA4 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFA5 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFA6 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFA7 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFA8 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFA9 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFA10 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFA11 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFA12 afbl axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB1 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB2 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB3 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB4 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB5 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB6 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB7 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB8 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB9 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB10 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB11 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFB12 afbr axl vss vss sg13_lv_nmos w=2u l=2u ng=2
XAMFX1 vss vss vss vss sg13_lv_nmos w=1u l=2u ng=1
XAMFX2 vss vss vss vss sg13_lv_nmos w=1u l=2u ng=1
XANT atn ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 m=8
XAPC1 axl vcp aftl vdd sg13_lv_pmos w=4u l=0.5u ng=2
XAPC2 x vcp aftr vdd sg13_lv_pmos w=4u l=0.5u ng=2
XANC1 axl vcn afbl vss sg13_lv_nmos w=4u l=0.5u ng=2
XANC2 x vcn afbr vss sg13_lv_nmos w=4u l=0.5u ng=2
XANO out xo vss vss sg13_lv_nmos w=2u l=0.5u ng=2
XAPO out rdb aos vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XANZ xo rd anz vss sg13_lv_nmos w=0.42u l=0.7u ng=1
XACC anz out cap_cmim w=33.585u l=33.585u
XXON x rd xo vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XXOP x rdb xo vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XXOK xo rdb vss vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XOPN out rst lh vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XOPP out rstb lh vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XISN rstb rst vss vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XISP rstb rst vdd vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XLR lh lh vss vss sg13_lv_nmos w=0.42u l=4u ng=1
XLF fv lh lift vss sg13_lv_nmos w=4u l=0.5u ng=2
XLS lift fv vss vss sg13_lv_nmos w=4u l=0.15u ng=2
XCF fv vss cap_cmim w=2u l=2u
XCL lift vss cap_cmim w=10u l=10u
XWA1 dn dn lift vss sg13_lv_nmos w=2u l=0.8u ng=2
XWA2 dn dn lift vss sg13_lv_nmos w=2u l=0.8u ng=2
XWB1 md dn lift vss sg13_lv_nmos w=2u l=0.8u ng=2
XWB2 md dn lift vss sg13_lv_nmos w=2u l=0.8u ng=2
XWX1 lift vss vss vss sg13_lv_nmos w=1u l=0.8u ng=1
XWX2 lift vss vss vss sg13_lv_nmos w=1u l=0.8u ng=1
XKA1 md md vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XKA2 md md vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XKB1 m1d md vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XKB2 m1d md vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XKB3 m1d md vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XKB4 m1d md vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XKX1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XKX2 vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XXSN x wr dn vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XXSP x wrb dn vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XXP dn wrb lift vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XXF vdd lh x vss sg13_lv_nmos w=4u l=0.15u ng=2
XCLP md release vdd vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XS1AP m1d wxb mid vdd sg13_lv_pmos w=0.42u l=0.15u ng=1
XS1AN m1d wxc mid vss sg13_lv_nmos w=0.42u l=0.5u ng=1
XS1BP mid wrb ch vdd sg13_lv_pmos w=0.84u l=0.15u ng=2
XS1BN mid wr ch vss sg13_lv_nmos w=0.84u l=0.15u ng=2
XS1DP ch wr ch vdd sg13_lv_pmos w=0.42u l=0.15u ng=1
XS1DN ch wrb ch vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XTMN mid rd out vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XTMP mid rdb out vdd sg13_lv_pmos w=0.42u l=1u ng=1
XPU1 md vbp pu1 vdd sg13_lv_pmos w=2u l=2u ng=2
XPU2 pu1 vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XRSW x rd xs vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XRS1 xs ibias rs1 vss sg13_lv_nmos w=2u l=2u ng=2
XRS2 rs1 ibias vss vss sg13_lv_nmos w=2u l=2u ng=2
XDP wx md vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 m=2
XDN wx ibias vss vss sg13_lv_nmos w=0.15u l=8u ng=1
XIXN wxb wx vss vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XIXP wxb wx vdd vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XIYN wxc wxb vss vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XIYP wxc wxb vdd vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XIDN wxd wx vss vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XIDP wxd wx vdd vdd sg13_lv_pmos w=0.42u l=1u ng=1
XDM m1d wxd lift vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XR1 ch rst midr vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XR2 midr rst vrst vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XRM mid rst midr vss sg13_lv_nmos w=0.42u l=1u ng=1
XTRN midr rd out vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XTRP midr rdb out vdd sg13_lv_pmos w=0.42u l=1u ng=1
XTIN nn rdb in vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XTIP nn rd in vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XTON nn rd out vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XTOP nn rdb out vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XIWN wrb wr vss vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XIWP wrb wr vdd vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XIRN rdb rd vss vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XIRP rdb rd vdd vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XSS1 slow vbp ss1 vdd sg13_lv_pmos w=2u l=2u ng=2
XSS2 ss1 vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XSSP release wrb slow vdd sg13_lv_pmos w=0.84u l=0.15u ng=1
XSSN release wrb vss vss sg13_lv_nmos w=0.42u l=0.15u ng=1
XCS release vss cap_cmim w=6u l=6u
XCH ch vss cap_cmim w=40u l=40u
.ends
