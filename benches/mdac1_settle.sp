mdac1_settle: MDAC1 residue settling in one stretched amplification phase, with sub-ADC1 and its next stage
.include $ROOT/circuit/pearl_adc.spice

.include $ROOT/benches/sources.inc

* INPUT
* Full scale and the inner thresholds give the largest residue steps.
.param vind = 0.49
Vinp inp_src 0 {0.6 + vind/2}
Vinn inn_src 0 {0.6 - vind/2}
Rinp inp_src vinp 50
Rinn inn_src vinn 50

.include $ROOT/benches/stage1_setting.inc

* STAGE 1
Xhold vinp vinn holdp holdn phi1e phi1eb lat1 vcmi vdda 0 sample_hold
Xsub1 holdp holdn t3 t5 t7 t9 t11 t13 lat1 phi2 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6
+ s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 vdda 0 vddd 0 sub_adc
Xmdac1 vinp vinn r1p r1n r1p r1n cm1 cm1 vrefp vrefn vcmi vcm s1_1 s1_2 s1_3 s1_4 s1_5 s1_6
+ s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 phi1 phi1b phi1e phi1eb phi2 phi2b ib1 pd pdb vdda 0 vddd 0 mdac1

.options method=gear reltol=1e-3 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(phi2) v(r1p) v(r1n) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s1_6)
foreach input 0.49 -0.49 0.06 -0.06
  alterparam vind = $input
  reset
  tran 0.2n 432n 0 1n
  let vres = v(r1p) - v(r1n)
  wrdata settle_{$input}.txt phi2 vres s1_1 s1_2 s1_3 s1_4 s1_5 s1_6
end
.endc
.end
