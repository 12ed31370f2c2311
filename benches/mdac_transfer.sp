mdac_transfer: pearl_adc on transistors, the transfer of each MDAC from a staircase of inputs held a cycle each
.include $ROOT/circuit/pearl_adc.spice

.include $ROOT/benches/sources.inc

* INPUT
* Eight cycles at zero while the common-mode loops settle, then 35 inputs, one a cycle. Each changes
* 33 ns into its cycle, so it is still through the next tracking phase. Stage 1 sees each of its seven
* codes at -55, -30, -10, +20 and +45 mV from the code's centre, so stage 2 sees five distinct residues.
Vinp inp_src 0 pwl(0 0.6 383n 0.6000 383.2n 0.3850 433n 0.3850 433.2n 0.4475 483n 0.4475 483.2n
+ 0.5100 533n 0.5100 533.2n 0.5725 583n 0.5725 583.2n 0.6350 633n 0.6350 633.2n 0.6975 683n 0.6975
+ 683.2n 0.7600 733n 0.7600 733.2n 0.3975 783n 0.3975 783.2n 0.4600 833n 0.4600 833.2n 0.5225 883n
+ 0.5225 883.2n 0.5850 933n 0.5850 933.2n 0.6475 983n 0.6475 983.2n 0.7100 1033n 0.7100 1033.2n
+ 0.7725 1083n 0.7725 1083.2n 0.4075 1133n 0.4075 1133.2n 0.4700 1183n 0.4700 1183.2n 0.5325 1233n
+ 0.5325 1233.2n 0.5950 1283n 0.5950 1283.2n 0.6575 1333n 0.6575 1333.2n 0.7200 1383n 0.7200 1383.2n
+ 0.7825 1433n 0.7825 1433.2n 0.4225 1483n 0.4225 1483.2n 0.4850 1533n 0.4850 1533.2n 0.5475 1583n
+ 0.5475 1583.2n 0.6100 1633n 0.6100 1633.2n 0.6725 1683n 0.6725 1683.2n 0.7350 1733n 0.7350 1733.2n
+ 0.7975 1783n 0.7975 1783.2n 0.4350 1833n 0.4350 1833.2n 0.4975 1883n 0.4975 1883.2n 0.5600 1933n
+ 0.5600 1933.2n 0.6225 1983n 0.6225 1983.2n 0.6850 2033n 0.6850 2033.2n 0.7475 2083n 0.7475 2083.2n
+ 0.8100)
Binn inn_src 0 v = 1.2 - v(inp_src)
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* CLOCK AND POWER-DOWN
Vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 50

* STEP CONTROL
* Breakpoints every 0.3 ns over the phase generator's edges, as in adc_sine. With a 2 ns step limit
* and none, the extracted run at tt stopped with "Timestep too small" on refp_l at 1.282 us.
Vbrk brk 0 pwl(0 0 1.6n 0 1.9n 1 2.2n 0 2.5n 1 2.8n 0 3.1n 1 3.4n 0 3.7n 1 4.0n 0 4.3n 1 4.6n 0 25n 0) r=0 td=5n
Rbrk brk 0 1k

* CONVERTER
Xadc vinp vinn vrefp vrefn vcm clk pd clk_dig
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 f1 f2 f3 f4 f5 f6 f7
+ vdda 0 vddd 0 pearl_adc

.options method=trap reltol=1e-3 rshunt=1e12
.tran 0.1n 2.305u 0 0.5n

.control
save v(xadc.lat1) v(xadc.lat2) v(xadc.phi1) v(xadc.phi2) v(xadc.phi1e) v(xadc.phi2e) v(xadc.holdp) v(xadc.holdn) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s1_6) v(s2_1) v(s2_2) v(s2_3) v(s2_4) v(s2_5) v(s2_6) v(s3_1) v(s3_2) v(s3_3) v(s3_4) v(s3_5) v(s3_6) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
run
set wr_singlescale
set wr_vecnames
wrdata trace.txt v(xadc.lat1) v(xadc.lat2) v(xadc.phi1) v(xadc.phi2) v(xadc.phi1e) v(xadc.phi2e) v(xadc.holdp) v(xadc.holdn) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s1_6) v(s2_1) v(s2_2) v(s2_3) v(s2_4) v(s2_5) v(s2_6) v(s3_1) v(s3_2) v(s3_3) v(s3_4) v(s3_5) v(s3_6) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
.endc
.end
