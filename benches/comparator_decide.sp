Comparator decision time, freeze and reset current

.options method=gear reltol=1e-4

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vssa vssa 0 0
Vssd vssd 0 0

* CLOCK AND FREEZE
* The fifth evaluation starts inside the freeze and outlasts it, so that the latch is seen to hold
* a changed decision and then to follow it once frz falls.
Vclk clk_src 0 pwl(0 0 10n 0 10.2n {vdd} 36.5n {vdd} 36.7n 0 60n 0 60.2n {vdd} 86.5n {vdd} 86.7n 0
+ 110n 0 110.2n {vdd} 136.5n {vdd} 136.7n 0 160n 0 160.2n {vdd} 186.5n {vdd} 186.7n 0
+ 210n 0 210.2n {vdd} 236.5n {vdd} 236.7n 0)
Rclk clk_src clk 50
Vfrz frz_src 0 pwl(0 0 165n 0 165.2n {vdd} 220n {vdd} 220.2n 0)
Rfrz frz_src frz 50

* THRESHOLD PAIR
* Taps t13 and t3 through the ladder's own source resistance and decoupling.
.param vthr=0.3125 ovd=2m
Vrefp refp_src 0 {0.6 + vthr/2}
Rrefp refp_src refp 4k
Crefp refp 0 1p
Vrefn refn_src 0 {0.6 - vthr/2}
Rrefn refn_src refn 4k
Crefn refn 0 1p

* SIGNAL PAIR
* Differential input for the five evaluations: -50 mV, +2 mV, -2 mV, +50 mV and, frozen, -50 mV
* (each relative to the threshold). The hold capacitors match the tap decoupling, so that
* kickback moves both pairs alike.
Vinp inp_src 0 pwl(0 {0.6 + (vthr - 50m)/2} 40n {0.6 + (vthr - 50m)/2} 40.5n {0.6 + (vthr + ovd)/2}
+ 90n {0.6 + (vthr + ovd)/2} 90.5n {0.6 + (vthr - ovd)/2}
+ 140n {0.6 + (vthr - ovd)/2} 140.5n {0.6 + (vthr + 50m)/2}
+ 190n {0.6 + (vthr + 50m)/2} 190.5n {0.6 + (vthr - 50m)/2})
Vinn inn_src 0 pwl(0 {0.6 - (vthr - 50m)/2} 40n {0.6 - (vthr - 50m)/2} 40.5n {0.6 - (vthr + ovd)/2}
+ 90n {0.6 - (vthr + ovd)/2} 90.5n {0.6 - (vthr - ovd)/2}
+ 140n {0.6 - (vthr - ovd)/2} 140.5n {0.6 - (vthr + 50m)/2}
+ 190n {0.6 - (vthr + 50m)/2} 190.5n {0.6 - (vthr - 50m)/2})
Rinp inp_src inp 100
Rinn inn_src inn 100
Cinp inp 0 1p
Cinn inn 0 1p

* DEVICE UNDER TEST
Xdut inp inn refp refn clk frz q qb vdda vssa vddd vssd comparator
Cq q 0 20f
Cqb qb 0 20f

.control
save v(vddd) v(clk) v(frz) v(q) v(qb) i(vdda) i(vddd)
tran 10p 350n

let half = v(vddd)[0] / 2
meas tran rise_pos when v(clk)=$&half rise=2
meas tran q_pos when v(q)=$&half rise=1 from=60n to=86n
meas tran qb_pos when v(qb)=$&half fall=1 from=60n to=86n
meas tran rise_neg when v(clk)=$&half rise=3
meas tran q_neg when v(q)=$&half fall=1 from=110n to=136n
meas tran qb_neg when v(qb)=$&half rise=1 from=110n to=136n
let decide_pos = (max(vecmax(q_pos), vecmax(qb_pos)) - rise_pos) * 1e9
let decide_neg = (max(vecmax(q_neg), vecmax(qb_neg)) - rise_neg) * 1e9
let decide_ns = max(decide_pos, decide_neg)
echo "decide_ns = $&decide_ns"

meas tran q_frozen min v(q) from=211n to=219.5n
meas tran q_released find v(q) at=230n
let frozen_ok = (q_frozen gt half) and (q_released lt half)
echo "frozen_ok = $&frozen_ok"

meas tran idda avg i(vdda) from=300n to=350n
meas tran iddd avg i(vddd) from=300n to=350n
let reset_current_na = -(idda + iddd) * 1e9
echo "reset_current_na = $&reset_current_na"
.endc

.end
