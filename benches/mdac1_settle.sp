mdac1_settle: MDAC1 residue settling in one stretched amplification phase, inside the whole converter
.include $ROOT/circuit/pearl_adc.spice

.include $ROOT/benches/sources.inc

* INPUT
* Full scale and the inner thresholds give the largest residue steps.
.param vind = 0.49
Vinp inp_src 0 {0.6 + vind/2}
Vinn inn_src 0 {0.6 - vind/2}
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* CLOCK
* Six normal cycles, then phi2 held for about 103 ns from 332 ns.
Vclk clk_src 0 pwl(0 0 5n 0 5.2n {vdd} 30n {vdd} 30.2n 0 55n 0 55.2n {vdd} 80n {vdd} 80.2n 0
+ 105n 0 105.2n {vdd} 130n {vdd} 130.2n 0 155n 0 155.2n {vdd} 180n {vdd} 180.2n 0
+ 205n 0 205.2n {vdd} 230n {vdd} 230.2n 0 255n 0 255.2n {vdd} 280n {vdd} 280.2n 0
+ 305n 0 305.2n {vdd} 330n {vdd} 330.2n 0 435n 0 435.2n {vdd})
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 50

* CONVERTER
Xadc vinp vinn vrefp vrefn vcm clk pd clk_dig
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 f1 f2 f3 f4 f5 f6 f7
+ vdda 0 vddd 0 pearl_adc

.options method=gear reltol=1e-3 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(xadc.phi2) v(xadc.r1p) v(xadc.r1n)
foreach input 0.49 -0.49 0.06 -0.06
  alterparam vind = $input
  reset
  tran 0.2n 432n
  let phi2 = v(xadc.phi2)
  let vres = v(xadc.r1p) - v(xadc.r1n)
  wrdata settle_{$input}.txt phi2 vres
end
.endc
.end
