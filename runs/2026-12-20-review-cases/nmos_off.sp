* sg13_lv_nmos off current, gate at 0 V, source at 0 V or 0.2 V
.lib cornerMOSlv.lib mos_ff
.temp 85
.option gmin=1e-15

vgate g 0 0
vbulk b 0 0

* source at vss
vs1 s1 0 0
vd1 d1 0 0.8
xw1d08 d1 g s1 b sg13_lv_nmos w=1u l=1u
vs2 s2 0 0
vd2 d2 0 1.0
xw1d10 d2 g s2 b sg13_lv_nmos w=1u l=1u
vs3 s3 0 0
vd3 d3 0 0.8
xn1d08 d3 g s3 b sg13_lv_nmos w=0.15u l=1u
vs4 s4 0 0
vd4 d4 0 1.0
xn1d10 d4 g s4 b sg13_lv_nmos w=0.15u l=1u

* source lifted 0.2 V above gate and bulk, same vds
vs5 s5 0 0.2
vd5 d5 0 1.0
xw2d08 d5 g s5 b sg13_lv_nmos w=1u l=1u
vs6 s6 0 0.2
vd6 d6 0 1.2
xw2d10 d6 g s6 b sg13_lv_nmos w=1u l=1u
vs7 s7 0 0.2
vd7 d7 0 1.0
xn2d08 d7 g s7 b sg13_lv_nmos w=0.15u l=1u
vs8 s8 0 0.2
vd8 d8 0 1.2
xn2d10 d8 g s8 b sg13_lv_nmos w=0.15u l=1u

.control
op
let w1_vgs0_vds08 = -i(vd1)
let w1_vgs0_vds10 = -i(vd2)
let w015_vgs0_vds08 = -i(vd3)
let w015_vgs0_vds10 = -i(vd4)
let w1_vgsm02_vds08 = -i(vd5)
let w1_vgsm02_vds10 = -i(vd6)
let w015_vgsm02_vds08 = -i(vd7)
let w015_vgsm02_vds10 = -i(vd8)
print w1_vgs0_vds08 w1_vgs0_vds10 w015_vgs0_vds08 w015_vgs0_vds10
print w1_vgsm02_vds08 w1_vgsm02_vds10 w015_vgsm02_vds08 w015_vgsm02_vds10
.endc
.end
