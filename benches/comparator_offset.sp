Comparator input offset from a rising staircase

.options method=gear reltol=1e-4

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vssa vssa 0 0
Vssd vssd 0 0

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 40n 0.2n 0.2n 26.3n 50n)
Rclk clk_src clk 50
Vfrz frz 0 0

* THRESHOLD PAIR
* Both at tap t8, so the trip point is the offset itself.
Vtap tap_src 0 0.6
Rrefp tap_src refp 4k
Crefp refp 0 1p
Rrefn tap_src refn 4k
Crefn refn 0 1p

* SIGNAL PAIR
* The differential input rises by 2 mV a period from -40 mV, stepping during reset.
Binp inp_src 0 v = 0.6 + 0.5 * (-40m + 2m * (floor((time + 25n) / 50n) - 1))
Binn inn_src 0 v = 0.6 - 0.5 * (-40m + 2m * (floor((time + 25n) / 50n) - 1))
Rinp inp_src inp 100
Rinn inn_src inn 100
Cinp inp 0 100f
Cinn inn 0 100f

* DEVICE UNDER TEST
Xdut inp inn refp refn clk frz q qb vdda vssa vddd vssd comparator
Cq q 0 20f
Cqb qb 0 20f

.control
save v(vddd) v(q)
tran 0.1n 2.1u

* The offset is taken midway between the last low and the first high decision. A rising
* staircase also carries the history effect of the latch, about -2 mV.
let half = v(vddd)[0] / 2
let step = 0
let found = 0
while step lt 41
  let tnow = (65 + 50 * step) * 1e-9
  meas tran level find v(q) at=$&tnow
  if (found eq 0) and (level gt half)
    let offset_mv = -40 + 2 * step - 1
    let found = 1
  end
  let step = step + 1
end
if found eq 1
  echo "offset_mv = $&offset_mv"
end
.endc

.end
