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
* One differential level a period, changed during reset. Every level is at least 30 mV away
* from every threshold.
Vinp inp_src 0 pwl(0 0.3750 80n 0.3750 80.5n 0.4275 130n 0.4275 130.5n 0.4600 180n 0.4600 180.5n 0.4900
+ 230n 0.4900 230.5n 0.5225 280n 0.5225 280.5n 0.5525 330n 0.5525 330.5n 0.5850 380n 0.5850 380.5n 0.6150
+ 430n 0.6150 430.5n 0.6475 480n 0.6475 480.5n 0.6775 530n 0.6775 530.5n 0.7100 580n 0.7100 580.5n 0.7400
+ 630n 0.7400 630.5n 0.7725 680n 0.7725 680.5n 0.8250)
Vinn inn_src 0 pwl(0 0.8250 80n 0.8250 80.5n 0.7725 130n 0.7725 130.5n 0.7400 180n 0.7400 180.5n 0.7100
+ 230n 0.7100 230.5n 0.6775 280n 0.6775 280.5n 0.6475 330n 0.6475 330.5n 0.6150 380n 0.6150 380.5n 0.5850
+ 430n 0.5850 430.5n 0.5525 480n 0.5525 480.5n 0.5225 530n 0.5225 530.5n 0.4900 580n 0.4900 580.5n 0.4600
+ 630n 0.4600 630.5n 0.4275 680n 0.4275 680.5n 0.3750)
Rinp inp_src inp 100
Rinn inn_src inn 100
Cinp inp 0 1p
Cinn inn 0 1p

* CONVERTER SLICE
Xladder vrefp vrefn pd t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda vssa ladder
Xsub inp inn t3 t5 t7 t9 t11 t13 clk frz d1 d2 d3 d4 d5 d6 d1b d2b d3b d4b d5b d6b vdda vssa vddd vssd sub_adc
Xflash inp inn t2 t4 t6 t8 t10 t12 t14 clk frz f1 f2 f3 f4 f5 f6 f7 vdda vssa vddd vssd flash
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
save v(vddd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d1b) v(d2b) v(d3b) v(d4b) v(d5b) v(d6b)
+ v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
tran 0.2n 740n

* CODE CHECK
* Every output is read 25 ns into each evaluation and compared with the ideal threshold.
let half = v(vddd)[0] / 2
compose levels values (-0.45) (-0.345) (-0.28) (-0.22) (-0.155) (-0.095) (-0.03) 0.03 0.095 0.155 0.22 0.28 0.345 0.45
compose thresholds values (-0.3125) (-0.1875) (-0.0625) 0.0625 0.1875 0.3125 (-0.375) (-0.25) (-0.125) 0 0.125 0.25 0.375
let errors = 0
let n = 0
while n lt 14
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
