Comparator thresholds of every sub-ADC and the flash, driven and loaded as in the converter
.include $ROOT/circuit/mdac1.spice
.include $ROOT/circuit/mdac2.spice
.include $ROOT/circuit/mdac3.spice
.include $ROOT/circuit/sub_adc.spice
.include $ROOT/circuit/flash.spice
.include $ROOT/circuit/sample_hold.spice

.include $ROOT/benches/sources.inc

* CLOCK AND POWER-DOWN
Vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
Rclk clk_src clk 50
* The converter starts in power-down, where every CMFB holds its sense capacitors at their working
* charge, so that the output common modes start near vcm.
Vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
Rpd pd_src pd 50

* SCHEDULE
* One sample a period, n = 0 to 44, taken on phi1e falling near 35 + 50 n ns. Each stage's decisions
* are set by the bench rather than by its sub-ADC, so that the next residue can be placed beside the
* upper outer threshold of the next sub-ADC. Each threshold is searched by seven samples, from 56 mV
* below to 40 mV above its ideal value in steps of 16 mV. The search reaches further down because the
* residues of the later stages land up to 20 mV above their set values in the converter's drive.
* Every other residue of a sample is kept at least 90 mV from every watched threshold. The lower outer
* comparators mirror the upper ones and are not run, to keep the bench short. The MDAC tests come
* last, because the bias and the refresh capacitors of the CMFB need a few periods after power-down.
*   n 0-1    warm-up at zero
*   n 2-22   input at 256.5 to 352.5 mV (sub-ADC1), input common mode 0.6, 0.591 and 0.609 V
*   n 23     input ramp of 28 mV/ns through zero at the sampling edge (sub-ADC1 aperture)
*   n 24-30  residue 1 at 256.5 to 352.5 mV (sub-ADC2), quiet pair at the same levels
*   n 31-37  residue 2 at 256.5 to 352.5 mV (sub-ADC3)
*   n 38-44  residue 3 at 319 to 415 mV (flash), quiet pair at the same levels
Vdiff diff 0 pwl(0 0 112n 0 112.5n 256.5m 162n 256.5m 162.5n 272.5m 212n 272.5m 212.5n 288.5m
+ 262n 288.5m 262.5n 304.5m 312n 304.5m 312.5n 320.5m 362n 320.5m 362.5n 336.5m 412n 336.5m
+ 412.5n 352.5m 462n 352.5m 462.5n 256.5m 512n 256.5m 512.5n 272.5m 562n 272.5m 562.5n 288.5m
+ 612n 288.5m 612.5n 304.5m 662n 304.5m 662.5n 320.5m 712n 320.5m 712.5n 336.5m 762n 336.5m
+ 762.5n 352.5m 812n 352.5m 812.5n 256.5m 862n 256.5m 862.5n 272.5m 912n 272.5m 912.5n 288.5m
+ 962n 288.5m 962.5n 304.5m 1012n 304.5m 1012.5n 320.5m 1062n 320.5m 1062.5n 336.5m 1112n 336.5m
+ 1112.5n 352.5m 1162n 352.5m 1162.5n -0.28 1175n -0.28 1195n 0.28 1212n 0.28 1212.5n 64.125m
+ 1262n 64.125m 1262.5n 68.125m 1312n 68.125m 1312.5n 72.125m 1362n 72.125m 1362.5n 76.125m
+ 1412n 76.125m 1412.5n 80.125m 1462n 80.125m 1462.5n 84.125m 1512n 84.125m 1512.5n 88.125m
+ 1562n 88.125m 1562.5n 16.03125m 1612n 16.03125m 1612.5n 17.03125m 1662n 17.03125m
+ 1662.5n 18.03125m 1712n 18.03125m 1712.5n 19.03125m 1762n 19.03125m 1762.5n 20.03125m
+ 1812n 20.03125m 1812.5n 21.03125m 1862n 21.03125m 1862.5n 22.03125m 1912n 22.03125m
+ 1912.5n 4.984375m 1962n 4.984375m 1962.5n 5.234375m 2012n 5.234375m 2012.5n 5.484375m
+ 2062n 5.484375m 2062.5n 5.734375m 2112n 5.734375m 2112.5n 5.984375m 2162n 5.984375m
+ 2162.5n 6.234375m 2212n 6.234375m 2212.5n 6.484375m 2262n 6.484375m 2262.5n 0)
Vmode mode 0 pwl(0 0.6 462n 0.6 462.5n 0.591 812n 0.591 812.5n 0.609 1162n 0.609 1162.5n 0.6)
Vquiet quiet 0 pwl(0 0 1212n 0 1212.5n 256.5m 1262n 256.5m 1262.5n 272.5m 1312n 272.5m
+ 1312.5n 288.5m 1362n 288.5m 1362.5n 304.5m 1412n 304.5m 1412.5n 320.5m 1462n 320.5m
+ 1462.5n 336.5m 1512n 336.5m 1512.5n 352.5m 1562n 352.5m 1562.5n 0 1912n 0 1912.5n 319m 1962n 319m
+ 1962.5n 335m 2012n 335m 2012.5n 351m 2062n 351m 2062.5n 367m 2112n 367m 2112.5n 383m 2162n 383m
+ 2162.5n 399m 2212n 399m 2212.5n 415m 2262n 415m 2262.5n 0)

* Stage codes, each from -3 to 3. MDAC1 takes code 1 in phi2 of period n, MDAC2 code 2 in phi1 of
* period n + 1 and MDAC3 code 3 in phi2 of period n + 1, so each changes while its MDAC samples.
Vcode1 code1 0 pwl(0 0 120n 0 120.5n 2 320n 2 320.5n 3 470n 3 470.5n 2 670n 2 670.5n 3 820n 3
+ 820.5n 2 1020n 2 1020.5n 3 1170n 3 1170.5n 0)
Vcode2 code2 0 pwl(0 0 195n 0 195.5n 1 295n 1 295.5n 2 345n 2 345.5n -2 395n -2 395.5n -1 495n -1
+ 495.5n 0 545n 0 545.5n 1 645n 1 645.5n 2 695n 2 695.5n -2 745n -2 745.5n -1 845n -1 845.5n 0
+ 895n 0 895.5n 1 995n 1 995.5n 2 1045n 2 1045.5n -2 1095n -2 1095.5n -1 1195n -1 1195.5n 0 1245n 0
+ 1245.5n 2 1445n 2 1445.5n 3 1595n 3 1595.5n 0)
Vcode3 code3 0 pwl(0 0 170n 0 170.5n 1 220n 1 220.5n -1 270n -1 270.5n 1 320n 1 320.5n -1 370n -1
+ 370.5n 1 420n 1 420.5n -1 470n -1 470.5n 1 570n 1 570.5n -1 620n -1 620.5n 1 670n 1 670.5n -1
+ 720n -1 720.5n 1 770n 1 770.5n -1 820n -1 820.5n 1 920n 1 920.5n -1 970n -1 970.5n 1 1020n 1
+ 1020.5n -1 1070n -1 1070.5n 1 1120n 1 1120.5n -1 1170n -1 1170.5n 1 1220n 1 1220.5n 0 1320n 0
+ 1320.5n 1 1420n 1 1420.5n 2 1470n 2 1470.5n -2 1520n -2 1520.5n -1 1620n -1 1620.5n 2 1820n 2
+ 1820.5n 3 1970n 3 1970.5n 0)

* INPUT PINS
* 50 ohm a side, as the converter's bench source.
Bvinp vinp_src 0 v = v(mode) + v(diff) / 2
Bvinn vinn_src 0 v = v(mode) - v(diff) / 2
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* THERMOMETER DECISIONS
* Comparator k of a stage is high when the code is at least k - 3. The bench's logic levels reach the
* DAC gates through 2 kohm, which gives edges of about 0.2 ns.
.func level(code, k) = vdd / (1 + exp(-40 * (code - k + 3.5)))
Be1_1 e1_1s 0 v = level(v(code1), 1)
Be1_2 e1_2s 0 v = level(v(code1), 2)
Be1_3 e1_3s 0 v = level(v(code1), 3)
Be1_4 e1_4s 0 v = level(v(code1), 4)
Be1_5 e1_5s 0 v = level(v(code1), 5)
Be1_6 e1_6s 0 v = level(v(code1), 6)
Be2_1 e2_1s 0 v = level(v(code2), 1)
Be2_2 e2_2s 0 v = level(v(code2), 2)
Be2_3 e2_3s 0 v = level(v(code2), 3)
Be2_4 e2_4s 0 v = level(v(code2), 4)
Be2_5 e2_5s 0 v = level(v(code2), 5)
Be2_6 e2_6s 0 v = level(v(code2), 6)
Be3_1 e3_1s 0 v = level(v(code3), 1)
Be3_2 e3_2s 0 v = level(v(code3), 2)
Be3_3 e3_3s 0 v = level(v(code3), 3)
Be3_4 e3_4s 0 v = level(v(code3), 4)
Be3_5 e3_5s 0 v = level(v(code3), 5)
Be3_6 e3_6s 0 v = level(v(code3), 6)
Bf1_1 f1_1s 0 v = {vdd} - v(e1_1s)
Bf1_2 f1_2s 0 v = {vdd} - v(e1_2s)
Bf1_3 f1_3s 0 v = {vdd} - v(e1_3s)
Bf1_4 f1_4s 0 v = {vdd} - v(e1_4s)
Bf1_5 f1_5s 0 v = {vdd} - v(e1_5s)
Bf1_6 f1_6s 0 v = {vdd} - v(e1_6s)
Bf2_1 f2_1s 0 v = {vdd} - v(e2_1s)
Bf2_2 f2_2s 0 v = {vdd} - v(e2_2s)
Bf2_3 f2_3s 0 v = {vdd} - v(e2_3s)
Bf2_4 f2_4s 0 v = {vdd} - v(e2_4s)
Bf2_5 f2_5s 0 v = {vdd} - v(e2_5s)
Bf2_6 f2_6s 0 v = {vdd} - v(e2_6s)
Bf3_1 f3_1s 0 v = {vdd} - v(e3_1s)
Bf3_2 f3_2s 0 v = {vdd} - v(e3_2s)
Bf3_3 f3_3s 0 v = {vdd} - v(e3_3s)
Bf3_4 f3_4s 0 v = {vdd} - v(e3_4s)
Bf3_5 f3_5s 0 v = {vdd} - v(e3_5s)
Bf3_6 f3_6s 0 v = {vdd} - v(e3_6s)
Re1_1 e1_1s e1_1 2k
Re1_2 e1_2s e1_2 2k
Re1_3 e1_3s e1_3 2k
Re1_4 e1_4s e1_4 2k
Re1_5 e1_5s e1_5 2k
Re1_6 e1_6s e1_6 2k
Re2_1 e2_1s e2_1 2k
Re2_2 e2_2s e2_2 2k
Re2_3 e2_3s e2_3 2k
Re2_4 e2_4s e2_4 2k
Re2_5 e2_5s e2_5 2k
Re2_6 e2_6s e2_6 2k
Re3_1 e3_1s e3_1 2k
Re3_2 e3_2s e3_2 2k
Re3_3 e3_3s e3_3 2k
Re3_4 e3_4s e3_4 2k
Re3_5 e3_5s e3_5 2k
Re3_6 e3_6s e3_6 2k
Rf1_1 f1_1s f1_1 2k
Rf1_2 f1_2s f1_2 2k
Rf1_3 f1_3s f1_3 2k
Rf1_4 f1_4s f1_4 2k
Rf1_5 f1_5s f1_5 2k
Rf1_6 f1_6s f1_6 2k
Rf2_1 f2_1s f2_1 2k
Rf2_2 f2_2s f2_2 2k
Rf2_3 f2_3s f2_3 2k
Rf2_4 f2_4s f2_4 2k
Rf2_5 f2_5s f2_5 2k
Rf2_6 f2_6s f2_6 2k
Rf3_1 f3_1s f3_1 2k
Rf3_2 f3_2s f3_2 2k
Rf3_3 f3_3s f3_3 2k
Rf3_4 f3_4s f3_4 2k
Rf3_5 f3_5s f3_5 2k
Rf3_6 f3_6s f3_6 2k

* CLOCKS, BIAS AND REFERENCES
* As in the converter's top level.
Xphase clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig vddd 0 phase_gen
XMpdn pdb pd 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vddd vddd sg13_lv_pmos w=1u l=0.13u
Xbias pd pdb ib1 ib2 ib3 vcmi vdda 0 bias
Xladder vrefp vrefn pd t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda 0 ladder
Xdecp vrefp 0 cap_cmim w=80u l=80u
Xdecn vrefn 0 cap_cmim w=80u l=80u
Xdecm vcm 0 cap_cmim w=40u l=40u

* STAGE 1
Xmdac1 vinp vinn r1p r1n r1p r1n cm1 cm1 vrefp vrefn vcmi vcm e1_1 e1_2 e1_3 e1_4 e1_5 e1_6
+ f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 phi1 phi1b phi1e phi1eb phi2 phi2b ib1 pd pdb vdda 0 vddd 0 mdac1
Xhold vinp vinn holdp holdn phi1e phi1eb lat1 vcmi vdda 0 sample_hold
Xsub1 holdp holdn t3 t5 t7 t9 t11 t13 lat1 phi2 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6
+ s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 vdda 0 vddd 0 sub_adc

* STAGE 2
Xmdac2 r1p r1n r2p r2n r2p r2n cm2 cm2 vrefp vrefn vcmi vcm e2_1 e2_2 e2_3 e2_4 e2_5 e2_6
+ f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 phi2 phi2b phi2e phi2eb phi1 phi1b ib2 pd pdb vdda 0 vddd 0 mdac2
Xsub2 r1p r1n t3 t5 t7 t9 t11 t13 lat2 phi1 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 vdda 0 vddd 0 sub_adc

* STAGE 3
Xmdac3 r2p r2n r3p r3n r3p r3n cm3 cm3 vrefp vrefn vcmi vcm e3_1 e3_2 e3_3 e3_4 e3_5 e3_6
+ f3_1 f3_2 f3_3 f3_4 f3_5 f3_6 phi1 phi1b phi1e phi1eb phi2 phi2b ib3 pd pdb vdda 0 vddd 0 mdac3
Xsub3 r2p r2n t3 t5 t7 t9 t11 t13 lat1 phi2 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6
+ s3b_1 s3b_2 s3b_3 s3b_4 s3b_5 s3b_6 vdda 0 vddd 0 sub_adc

* FLASH
Xflash r3p r3n t2 t4 t6 t8 t10 t12 t14 lat2 phi1 g1 g2 g3 g4 g5 g6 g7 vdda 0 vddd 0 flash

* QUIET PAIR
* Two comparators on the same taps, fed through 100 ohm onto 1 pF a side, so that kickback moves
* both of their pairs alike. They give each cell's own trip error.
Bqp qp_src 0 v = 0.6 + v(quiet) / 2
Bqn qn_src 0 v = 0.6 - v(quiet) / 2
Rqp qp_src qp 100
Rqn qn_src qn 100
Xcqp qp 0 cap_cmim w=26u l=26u
Xcqn qn 0 cap_cmim w=26u l=26u
Xquiet_sub qp qn t13 t3 lat1 phi2 h1 h1b vdda 0 vddd 0 comparator
Xquiet_flash qp qn t14 t2 lat1 phi2 h2 h2b vdda 0 vddd 0 comparator

* DECISION LOADS
* The DAC gates and the logic input of each used output.
Cs1_1 s1_1 0 20f
Cs1_2 s1_2 0 20f
Cs1_3 s1_3 0 20f
Cs1_4 s1_4 0 20f
Cs1_5 s1_5 0 20f
Cs1_6 s1_6 0 20f
Cs1b_1 s1b_1 0 20f
Cs1b_2 s1b_2 0 20f
Cs1b_3 s1b_3 0 20f
Cs1b_4 s1b_4 0 20f
Cs1b_5 s1b_5 0 20f
Cs1b_6 s1b_6 0 20f
Cs2_1 s2_1 0 20f
Cs2_2 s2_2 0 20f
Cs2_3 s2_3 0 20f
Cs2_4 s2_4 0 20f
Cs2_5 s2_5 0 20f
Cs2_6 s2_6 0 20f
Cs2b_1 s2b_1 0 20f
Cs2b_2 s2b_2 0 20f
Cs2b_3 s2b_3 0 20f
Cs2b_4 s2b_4 0 20f
Cs2b_5 s2b_5 0 20f
Cs2b_6 s2b_6 0 20f
Cs3_1 s3_1 0 20f
Cs3_2 s3_2 0 20f
Cs3_3 s3_3 0 20f
Cs3_4 s3_4 0 20f
Cs3_5 s3_5 0 20f
Cs3_6 s3_6 0 20f
Cs3b_1 s3b_1 0 20f
Cs3b_2 s3b_2 0 20f
Cs3b_3 s3b_3 0 20f
Cs3b_4 s3b_4 0 20f
Cs3b_5 s3b_5 0 20f
Cs3b_6 s3b_6 0 20f
Cg1 g1 0 5f
Cg2 g2 0 5f
Cg3 g3 0 5f
Cg4 g4 0 5f
Cg5 g5 0 5f
Cg6 g6 0 5f
Cg7 g7 0 5f
Ch1 h1 0 20f
Ch1b h1b 0 20f
Ch2 h2 0 20f
Ch2b h2b 0 20f

* WIRE LOADS
Xwvp vinp 0 cparasitic c=30f
Xwvn vinn 0 cparasitic c=30f
Xw1p r1p 0 cparasitic c=20f
Xw1n r1n 0 cparasitic c=20f
Xw2p r2p 0 cparasitic c=15f
Xw2n r2n 0 cparasitic c=15f
Xw3p r3p 0 cparasitic c=10f
Xw3n r3n 0 cparasitic c=10f
Xwphi1 phi1 0 cparasitic c=40f
Xwphi1b phi1b 0 cparasitic c=40f
Xwphi2 phi2 0 cparasitic c=40f
Xwphi2b phi2b 0 cparasitic c=40f
Xwphi1e phi1e 0 cparasitic c=30f
Xwphi2e phi2e 0 cparasitic c=30f
Xwlat1 lat1 0 cparasitic c=30f
Xwlat2 lat2 0 cparasitic c=30f
Xwcmi vcmi 0 cparasitic c=30f

.options method=gear reltol=1e-3 rshunt=1e12

.control
save v(lat1) v(lat2) v(phi2) v(vinp) v(vinn) v(holdp) v(holdn) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n)
+ v(qp) v(qn) v(xsub1.xcomp6.outa) v(xsub1.xcomp6.outb) v(xsub2.xcomp6.outa) v(xsub2.xcomp6.outb)
+ v(xsub3.xcomp6.outa) v(xsub3.xcomp6.outb) v(xflash.xcomp7.outa) v(xflash.xcomp7.outb)
+ v(xquiet_sub.outa) v(xquiet_sub.outb) v(xquiet_flash.outa) v(xquiet_flash.outb)
tran 0.2n 2365n 0 0.5n

let lat1 = v(lat1)
let lat2 = v(lat2)
let phi2 = v(phi2)
let pincm = (v(vinp) + v(vinn)) / 2
let holdp = v(holdp)
let holdn = v(holdn)
let r1p = v(r1p)
let r1n = v(r1n)
let r2p = v(r2p)
let r2n = v(r2n)
let r3p = v(r3p)
let r3n = v(r3n)
let qp = v(qp)
let qn = v(qn)
let sub1_high_outa = v(xsub1.xcomp6.outa)
let sub1_high_outb = v(xsub1.xcomp6.outb)
let sub2_high_outa = v(xsub2.xcomp6.outa)
let sub2_high_outb = v(xsub2.xcomp6.outb)
let sub3_high_outa = v(xsub3.xcomp6.outa)
let sub3_high_outb = v(xsub3.xcomp6.outb)
let flash_high_outa = v(xflash.xcomp7.outa)
let flash_high_outb = v(xflash.xcomp7.outb)
let quiet_sub_outa = v(xquiet_sub.outa)
let quiet_sub_outb = v(xquiet_sub.outb)
let quiet_flash_outa = v(xquiet_flash.outa)
let quiet_flash_outb = v(xquiet_flash.outb)
set wr_singlescale
set wr_vecnames
wrdata threshold.txt lat1 lat2 phi2 pincm holdp holdn r1p r1n r2p r2n r3p r3n qp qn
+ sub1_high_outa sub1_high_outb sub2_high_outa sub2_high_outb sub3_high_outa sub3_high_outb
+ flash_high_outa flash_high_outb quiet_sub_outa quiet_sub_outb quiet_flash_outa quiet_flash_outb
.endc
.end
