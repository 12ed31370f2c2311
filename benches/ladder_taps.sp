Reference ladder tap errors and string current

.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vrefp refp_src 0 0.85
Rrefp refp_src refp_l 20
Lrefp refp_l vrefp 1n
Vrefn refn_src 0 0.35
Rrefn refn_src refn_l 20
Lrefn refn_l vrefn 1n

* POWER-DOWN RELEASE
Vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Rpd pd_src pd 50

Xdut vrefp vrefn pd t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda vssa ladder

.control
save v(pd) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) i(vrefp) i(vdda)
tran 0.1n 400n

meas tran tap2 avg v(t2) from=350n to=400n
meas tran tap3 avg v(t3) from=350n to=400n
meas tran tap4 avg v(t4) from=350n to=400n
meas tran tap5 avg v(t5) from=350n to=400n
meas tran tap6 avg v(t6) from=350n to=400n
meas tran tap7 avg v(t7) from=350n to=400n
meas tran tap8 avg v(t8) from=350n to=400n
meas tran tap9 avg v(t9) from=350n to=400n
meas tran tap10 avg v(t10) from=350n to=400n
meas tran tap11 avg v(t11) from=350n to=400n
meas tran tap12 avg v(t12) from=350n to=400n
meas tran tap13 avg v(t13) from=350n to=400n
meas tran tap14 avg v(t14) from=350n to=400n
let err2 = (tap2 - 0.41250) * 1e3
let err3 = (tap3 - 0.44375) * 1e3
let err4 = (tap4 - 0.47500) * 1e3
let err5 = (tap5 - 0.50625) * 1e3
let err6 = (tap6 - 0.53750) * 1e3
let err7 = (tap7 - 0.56875) * 1e3
let err8 = (tap8 - 0.60000) * 1e3
let err9 = (tap9 - 0.63125) * 1e3
let err10 = (tap10 - 0.66250) * 1e3
let err11 = (tap11 - 0.69375) * 1e3
let err12 = (tap12 - 0.72500) * 1e3
let err13 = (tap13 - 0.75625) * 1e3
let err14 = (tap14 - 0.78750) * 1e3
let errors = vector(13)
let errors[0] = err2
let errors[1] = err3
let errors[2] = err4
let errors[3] = err5
let errors[4] = err6
let errors[5] = err7
let errors[6] = err8
let errors[7] = err9
let errors[8] = err10
let errors[9] = err11
let errors[10] = err12
let errors[11] = err13
let errors[12] = err14
echo "tap2_err_mv = $&err2"
echo "tap3_err_mv = $&err3"
echo "tap4_err_mv = $&err4"
echo "tap5_err_mv = $&err5"
echo "tap6_err_mv = $&err6"
echo "tap7_err_mv = $&err7"
echo "tap8_err_mv = $&err8"
echo "tap9_err_mv = $&err9"
echo "tap10_err_mv = $&err10"
echo "tap11_err_mv = $&err11"
echo "tap12_err_mv = $&err12"
echo "tap13_err_mv = $&err13"
echo "tap14_err_mv = $&err14"
let tap_err_max_mv = vecmax(abs(errors))
echo "tap_err_max_mv = $&tap_err_max_mv"
let thresholds = vector(6)
let thresholds[0] = err14 - err2
let thresholds[1] = err13 - err3
let thresholds[2] = err12 - err4
let thresholds[3] = err11 - err5
let thresholds[4] = err10 - err6
let thresholds[5] = err9 - err7
let threshold_err_max_mv = vecmax(abs(thresholds))
echo "threshold_err_max_mv = $&threshold_err_max_mv"

meas tran iref avg i(vrefp) from=350n to=400n
let string_ua = -iref * 1e6
echo "string_ua = $&string_ua"

let near = tap13 + 1m
meas tran t_settle when v(t13)=$&near cross=last
let settle_ns = (t_settle - 100n) * 1e9
echo "settle_ns = $&settle_ns"

meas tran iref_pd avg i(vrefp) from=50n to=100n
meas tran idda_pd avg i(vdda) from=50n to=100n
let pd_current_na = -(iref_pd + idda_pd) * 1e9
echo "pd_current_na = $&pd_current_na"
.endc

.end
