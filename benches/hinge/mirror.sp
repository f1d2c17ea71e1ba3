* ratio error of the 1:4 mirror at equal drain voltages

.param iref = 2u

vdd vdd 0 {vdd}

* reference side, diode connected through an ammeter
iref vdd ref {iref}
vref ref d0 0
xm d0 d1 ref 0 0 mirror_nmos_14

* output drain follows the reference drain
eout hold 0 d0 0 1
vout hold d1 0

.control
op
let ratio_error_pct = abs(i(vout) / (4 * i(vref)) - 1) * 100
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
