* CLOCK AND POWER-DOWN
* Six normal cycles, then phi2 held for about 103 ns from 332 ns.
Vclk clk_src 0 pwl(0 0 5n 0 5.2n {vdd} 30n {vdd} 30.2n 0 55n 0 55.2n {vdd} 80n {vdd} 80.2n 0
+ 105n 0 105.2n {vdd} 130n {vdd} 130.2n 0 155n 0 155.2n {vdd} 180n {vdd} 180.2n 0
+ 205n 0 205.2n {vdd} 230n {vdd} 230.2n 0 255n 0 255.2n {vdd} 280n {vdd} 280.2n 0
+ 305n 0 305.2n {vdd} 330n {vdd} 330.2n 0 435n 0 435.2n {vdd})
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 50

* CLOCKS, BIAS AND REFERENCES
Xphase clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig vddd 0 phase_gen
XMpdn pdb pd 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vddd vddd sg13_lv_pmos w=1u l=0.13u
Xbias pd pdb ib1 ib2 ib3 vcmi vdda 0 bias
Xladder vrefp vrefn pd t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda 0 ladder
Xdecp vrefp 0 cap_cmim w=80u l=80u
Xdecn vrefn 0 cap_cmim w=80u l=80u
Xdecm vcm 0 cap_cmim w=40u l=40u

* NEXT STAGE
Xmdac2 r1p r1n r2p r2n r2p r2n cm2 cm2 vrefp vrefn vcmi vcm s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 phi2 phi2b phi2e phi2eb phi1 phi1b ib2 pd pdb vdda 0 vddd 0 mdac2
Xsub2 r1p r1n t3 t5 t7 t9 t11 t13 lat2 phi1 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 vdda 0 vddd 0 sub_adc

* WIRE LOADS
* The converter's own estimates for these nets.
Xwvp vinp 0 cparasitic c=30f
Xwvn vinn 0 cparasitic c=30f
Xw1p r1p 0 cparasitic c=20f
Xw1n r1n 0 cparasitic c=20f
Xwphi1 phi1 0 cparasitic c=40f
Xwphi1b phi1b 0 cparasitic c=40f
Xwphi2 phi2 0 cparasitic c=40f
Xwphi2b phi2b 0 cparasitic c=40f
Xwphi1e phi1e 0 cparasitic c=30f
Xwphi2e phi2e 0 cparasitic c=30f
Xwlat1 lat1 0 cparasitic c=30f
Xwlat2 lat2 0 cparasitic c=30f
Xwcmi vcmi 0 cparasitic c=30f
