mdac1_step: drawn MDAC1 residue settling in one stretched amplification phase, with its next stage
.include $ROOT/circuit/mdac2.spice
.include $ROOT/circuit/sub_adc.spice
.include $ROOT/circuit/comparator.spice
.include $ROOT/circuit/ladder.spice
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/phase_gen.spice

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

* STAGE 1 DECISIONS
* Sub-ADC1 is replaced by what its comparators decide for the held input, through the output
* resistance of its latch. Thresholds are t3-t13 up to t13-t3 of the ladder.
.param th1 = -0.3125 th2 = -0.1875 th3 = -0.0625 th4 = 0.0625 th5 = 0.1875 th6 = 0.3125
Vd1 d1_src 0 {vind > th1 ? vdd : 0}
Vd2 d2_src 0 {vind > th2 ? vdd : 0}
Vd3 d3_src 0 {vind > th3 ? vdd : 0}
Vd4 d4_src 0 {vind > th4 ? vdd : 0}
Vd5 d5_src 0 {vind > th5 ? vdd : 0}
Vd6 d6_src 0 {vind > th6 ? vdd : 0}
Vdb1 db1_src 0 {vind > th1 ? 0 : vdd}
Vdb2 db2_src 0 {vind > th2 ? 0 : vdd}
Vdb3 db3_src 0 {vind > th3 ? 0 : vdd}
Vdb4 db4_src 0 {vind > th4 ? 0 : vdd}
Vdb5 db5_src 0 {vind > th5 ? 0 : vdd}
Vdb6 db6_src 0 {vind > th6 ? 0 : vdd}
Rd1 d1_src d1 500
Rd2 d2_src d2 500
Rd3 d3_src d3 500
Rd4 d4_src d4 500
Rd5 d5_src d5 500
Rd6 d6_src d6 500
Rdb1 db1_src db1 500
Rdb2 db2_src db2 500
Rdb3 db3_src db3 500
Rdb4 db4_src db4 500
Rdb5 db5_src db5 500
Rdb6 db6_src db6 500

* CLOCKS, BIAS AND REFERENCES
Xphase clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig vddd 0 phase_gen
XMpdn pdb pd 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vddd vddd sg13_lv_pmos w=1u l=0.13u
Xbias pd pdb ib1 ib2 ib3 vcmi vdda 0 bias
Xladder vrefp vrefn pd t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda 0 ladder
Xdecp vrefp 0 cap_cmim w=80u l=80u
Xdecn vrefn 0 cap_cmim w=80u l=80u
Xdecm vcm 0 cap_cmim w=40u l=40u

* DEVICE UNDER TEST
Xmdac1 vinp vinn r1p r1n r1p r1n cm1 cm1 vrefp vrefn vcmi vcm d1 d2 d3 d4 d5 d6
+ db1 db2 db3 db4 db5 db6 phi1 phi1b phi1e phi1eb phi2 phi2b ib1 pd pdb vdda 0 vddd 0 mdac1

* NEXT STAGE
* The wire to stage 2 keeps the estimate of the converter's top level.
Xmdac2 r1p r1n r2p r2n r2p r2n cm2 cm2 vrefp vrefn vcmi vcm s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 phi2 phi2b phi2e phi2eb phi1 phi1b ib2 pd pdb vdda 0 vddd 0 mdac2
Xsub2 r1p r1n t3 t5 t7 t9 t11 t13 lat2 phi1 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 vdda 0 vddd 0 sub_adc
Xw1p r1p 0 cparasitic c=20f
Xw1n r1n 0 cparasitic c=20f

* Every node gets 1 Gohm to ground: with 1 Tohm the operating point of the extracted netlist failed
* at ss_cold in every stepping method.
.options method=gear reltol=1e-3 rshunt=1e9

.control
set wr_singlescale
set wr_vecnames
save v(phi2) v(r1p) v(r1n)
foreach input 0.49 -0.49 0.06 -0.06
  alterparam vind = $input
  reset
  tran 0.2n 432n
  let phi2 = v(phi2)
  let vres = v(r1p) - v(r1n)
  wrdata settle_{$input}.txt phi2 vres
end
.endc
.end
