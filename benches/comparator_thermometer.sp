Sub-ADC and flash thermometer codes on the reference ladder

.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vssa vssa 0 0
Vssd vssd 0 0
Vrefp refp_src 0 0.85
Rrefp refp_src refp_l 20
Lrefp refp_l vrefp 1n
Vrefn refn_src 0 0.35
Rrefn refn_src refn_l 20
Lrefn refn_l vrefn 1n
Vpd pd 0 0

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 40n 0.2n 0.2n 26.3n 50n)
Rclk clk_src clk 50
Vfrz frz 0 0

* INPUT
* One differential level a period, changed during reset. The sub-ADC and the flash have their
* own source impedance and hold capacitance, as in the converter. The levels sit a margin either side
* of every threshold, in increasing order, so that passing bounds the threshold shift from
* ladder error and kickback. A margin above 31 mV puts levels past the neighbouring thresholds.
.param margin=30m
Vmargin margin 0 {margin}
Vinp inp_src 0 pwl(0 {0.6 + (-0.375 - margin)/2} 80n {0.6 + (-0.375 - margin)/2} 80.5n {0.6 + (-0.375 + margin)/2}
+ 130n {0.6 + (-0.375 + margin)/2} 130.5n {0.6 + (-0.3125 - margin)/2} 180n {0.6 + (-0.3125 - margin)/2} 180.5n {0.6 + (-0.3125 + margin)/2}
+ 230n {0.6 + (-0.3125 + margin)/2} 230.5n {0.6 + (-0.25 - margin)/2} 280n {0.6 + (-0.25 - margin)/2} 280.5n {0.6 + (-0.25 + margin)/2}
+ 330n {0.6 + (-0.25 + margin)/2} 330.5n {0.6 + (-0.1875 - margin)/2} 380n {0.6 + (-0.1875 - margin)/2} 380.5n {0.6 + (-0.1875 + margin)/2}
+ 430n {0.6 + (-0.1875 + margin)/2} 430.5n {0.6 + (-0.125 - margin)/2} 480n {0.6 + (-0.125 - margin)/2} 480.5n {0.6 + (-0.125 + margin)/2}
+ 530n {0.6 + (-0.125 + margin)/2} 530.5n {0.6 + (-0.0625 - margin)/2} 580n {0.6 + (-0.0625 - margin)/2} 580.5n {0.6 + (-0.0625 + margin)/2}
+ 630n {0.6 + (-0.0625 + margin)/2} 630.5n {0.6 + (0 - margin)/2} 680n {0.6 + (0 - margin)/2} 680.5n {0.6 + (0 + margin)/2}
+ 730n {0.6 + (0 + margin)/2} 730.5n {0.6 + (0.0625 - margin)/2} 780n {0.6 + (0.0625 - margin)/2} 780.5n {0.6 + (0.0625 + margin)/2}
+ 830n {0.6 + (0.0625 + margin)/2} 830.5n {0.6 + (0.125 - margin)/2} 880n {0.6 + (0.125 - margin)/2} 880.5n {0.6 + (0.125 + margin)/2}
+ 930n {0.6 + (0.125 + margin)/2} 930.5n {0.6 + (0.1875 - margin)/2} 980n {0.6 + (0.1875 - margin)/2} 980.5n {0.6 + (0.1875 + margin)/2}
+ 1030n {0.6 + (0.1875 + margin)/2} 1030.5n {0.6 + (0.25 - margin)/2} 1080n {0.6 + (0.25 - margin)/2} 1080.5n {0.6 + (0.25 + margin)/2}
+ 1130n {0.6 + (0.25 + margin)/2} 1130.5n {0.6 + (0.3125 - margin)/2} 1180n {0.6 + (0.3125 - margin)/2} 1180.5n {0.6 + (0.3125 + margin)/2}
+ 1230n {0.6 + (0.3125 + margin)/2} 1230.5n {0.6 + (0.375 - margin)/2} 1280n {0.6 + (0.375 - margin)/2} 1280.5n {0.6 + (0.375 + margin)/2})
Vinn inn_src 0 pwl(0 {0.6 - (-0.375 - margin)/2} 80n {0.6 - (-0.375 - margin)/2} 80.5n {0.6 - (-0.375 + margin)/2}
+ 130n {0.6 - (-0.375 + margin)/2} 130.5n {0.6 - (-0.3125 - margin)/2} 180n {0.6 - (-0.3125 - margin)/2} 180.5n {0.6 - (-0.3125 + margin)/2}
+ 230n {0.6 - (-0.3125 + margin)/2} 230.5n {0.6 - (-0.25 - margin)/2} 280n {0.6 - (-0.25 - margin)/2} 280.5n {0.6 - (-0.25 + margin)/2}
+ 330n {0.6 - (-0.25 + margin)/2} 330.5n {0.6 - (-0.1875 - margin)/2} 380n {0.6 - (-0.1875 - margin)/2} 380.5n {0.6 - (-0.1875 + margin)/2}
+ 430n {0.6 - (-0.1875 + margin)/2} 430.5n {0.6 - (-0.125 - margin)/2} 480n {0.6 - (-0.125 - margin)/2} 480.5n {0.6 - (-0.125 + margin)/2}
+ 530n {0.6 - (-0.125 + margin)/2} 530.5n {0.6 - (-0.0625 - margin)/2} 580n {0.6 - (-0.0625 - margin)/2} 580.5n {0.6 - (-0.0625 + margin)/2}
+ 630n {0.6 - (-0.0625 + margin)/2} 630.5n {0.6 - (0 - margin)/2} 680n {0.6 - (0 - margin)/2} 680.5n {0.6 - (0 + margin)/2}
+ 730n {0.6 - (0 + margin)/2} 730.5n {0.6 - (0.0625 - margin)/2} 780n {0.6 - (0.0625 - margin)/2} 780.5n {0.6 - (0.0625 + margin)/2}
+ 830n {0.6 - (0.0625 + margin)/2} 830.5n {0.6 - (0.125 - margin)/2} 880n {0.6 - (0.125 - margin)/2} 880.5n {0.6 - (0.125 + margin)/2}
+ 930n {0.6 - (0.125 + margin)/2} 930.5n {0.6 - (0.1875 - margin)/2} 980n {0.6 - (0.1875 - margin)/2} 980.5n {0.6 - (0.1875 + margin)/2}
+ 1030n {0.6 - (0.1875 + margin)/2} 1030.5n {0.6 - (0.25 - margin)/2} 1080n {0.6 - (0.25 - margin)/2} 1080.5n {0.6 - (0.25 + margin)/2}
+ 1130n {0.6 - (0.25 + margin)/2} 1130.5n {0.6 - (0.3125 - margin)/2} 1180n {0.6 - (0.3125 - margin)/2} 1180.5n {0.6 - (0.3125 + margin)/2}
+ 1230n {0.6 - (0.3125 + margin)/2} 1230.5n {0.6 - (0.375 - margin)/2} 1280n {0.6 - (0.375 - margin)/2} 1280.5n {0.6 - (0.375 + margin)/2})
Rsubp inp_src sub_inp 100
Rsubn inn_src sub_inn 100
Csubp sub_inp 0 1p
Csubn sub_inn 0 1p
Rflashp inp_src flash_inp 100
Rflashn inn_src flash_inn 100
Cflashp flash_inp 0 1p
Cflashn flash_inn 0 1p

* CONVERTER SLICE
Xladder vrefp vrefn pd t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda vssa ladder
Xsub sub_inp sub_inn t3 t5 t7 t9 t11 t13 clk frz d1 d2 d3 d4 d5 d6 d1b d2b d3b d4b d5b d6b vdda vssa vddd vssd sub_adc
Xflash flash_inp flash_inn t2 t4 t6 t8 t10 t12 t14 clk frz f1 f2 f3 f4 f5 f6 f7 vdda vssa vddd vssd flash
.include $ROOT/circuit/sub_adc.spice
.include $ROOT/circuit/flash.spice

* LOADS
Cd1 d1 0 20f
Cd2 d2 0 20f
Cd3 d3 0 20f
Cd4 d4 0 20f
Cd5 d5 0 20f
Cd6 d6 0 20f
Cd1b d1b 0 20f
Cd2b d2b 0 20f
Cd3b d3b 0 20f
Cd4b d4b 0 20f
Cd5b d5b 0 20f
Cd6b d6b 0 20f
Cf1 f1 0 20f
Cf2 f2 0 20f
Cf3 f3 0 20f
Cf4 f4 0 20f
Cf5 f5 0 20f
Cf6 f6 0 20f
Cf7 f7 0 20f

.control
save v(vddd) v(margin) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d1b) v(d2b) v(d3b) v(d4b) v(d5b) v(d6b)
+ v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
tran 0.2n 1340n

* CODE CHECK
* Every output is read 25 ns into each evaluation and compared with the ideal threshold.
let half = v(vddd)[0] / 2
compose centres values (-0.375) (-0.375) (-0.3125) (-0.3125) (-0.25) (-0.25) (-0.1875) (-0.1875) (-0.125) (-0.125) (-0.0625) (-0.0625) 0 0 0.0625 0.0625 0.125 0.125 0.1875 0.1875 0.25 0.25 0.3125 0.3125 0.375 0.375
compose sides values (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1
let levels = centres + sides * v(margin)[0]
compose thresholds values (-0.3125) (-0.1875) (-0.0625) 0.0625 0.1875 0.3125 (-0.375) (-0.25) (-0.125) 0 0.125 0.25 0.375
let errors = 0
let n = 0
while n lt 26
  let tnow = (65 + 50 * n) * 1e-9
  let index = 0
  foreach out d1 d2 d3 d4 d5 d6 f1 f2 f3 f4 f5 f6 f7
    meas tran level find v($out) at=$&tnow
    let expected = levels[n] gt thresholds[index]
    if (level gt half) ne expected
      let errors = errors + 1
      let level_now = levels[n]
      echo "wrong $out at level $&level_now"
    end
    let index = index + 1
  end
  let index = 0
  foreach out d1b d2b d3b d4b d5b d6b
    meas tran level find v($out) at=$&tnow
    let expected = levels[n] le thresholds[index]
    if (level gt half) ne expected
      let errors = errors + 1
      let level_now = levels[n]
      echo "wrong $out at level $&level_now"
    end
    let index = index + 1
  end
  let n = n + 1
end
echo "code_errors = $&errors"
.endc

.end
