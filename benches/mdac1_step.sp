mdac1_step: drawn MDAC1 residue settling in one stretched amplification phase, with its next stage
.include $ROOT/circuit/pearl_adc.spice
.include $ROOT/circuit/comparator.spice

.include $ROOT/benches/sources.inc

* INPUT
* Full scale and the inner thresholds give the largest residue steps.
.param vind = 0.49
Vinp inp_src 0 {0.6 + vind/2}
Vinn inn_src 0 {0.6 - vind/2}
Rinp inp_src vinp 50
Rinn inn_src vinn 50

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

.include $ROOT/benches/stage1_setting.inc

* DEVICE UNDER TEST
Xmdac1 vinp vinn r1p r1n r1p r1n cm1 cm1 vrefp vrefn vcmi vcm d1 d2 d3 d4 d5 d6
+ db1 db2 db3 db4 db5 db6 phi1 phi1b phi1e phi1eb phi2 phi2b ib1 pd pdb vdda 0 vddd 0 mdac1

* Every node gets 1 Gohm to ground: with 1 Tohm the operating point of the extracted netlist failed
* at ss_cold in every stepping method. The 0.1 fF to ground on every node and the 0.2 ns step limit
* keep the reference inductors' inner nodes from stopping the run with "Timestep too small".
.options method=gear reltol=1e-3 rshunt=1e9 cshunt=1e-16

.control
set wr_singlescale
set wr_vecnames
save v(phi2) v(r1p) v(r1n) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
foreach input 0.49 -0.49 0.06 -0.06
  alterparam vind = $input
  reset
  tran 0.2n 432n
  let vres = v(r1p) - v(r1n)
  wrdata settle_{$input}.txt phi2 vres d1 d2 d3 d4 d5 d6
end
.endc
.end
