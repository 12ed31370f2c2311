.include mdac1.spice
.include mdac2.spice
.include mdac3.spice
.include sub_adc.spice
.include flash.spice
.include ladder.spice
.include bias.spice
.include phase_gen.spice
.include sample_hold.spice

.subckt pearl_adc vinp vinn vrefp vrefn vcm clk pd clk_dig
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 f1 f2 f3 f4 f5 f6 f7
+ vdda vssa vddd vssd

* CLOCKS AND POWER-DOWN
Xphase clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig vddd vssd phase_gen
XMpdn pdb pd vssd vssd sg13_lv_nmos w=0.5u l=0.13u    ; drives four gates, minimum L for leakage
XMpdp pdb pd vddd vddd sg13_lv_pmos w=1u l=0.13u

* BIAS AND REFERENCES
Xbias pd pdb ib1 ib2 ib3 vcmi vdda vssa bias
Xladder vrefp vrefn pd t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda vssa ladder
Xdecp vrefp vssa cap_cmim w=80u l=80u     ; 10 pF: MDAC1 DAC charge moves vrefp by under 1 mV
Xdecn vrefn vssa cap_cmim w=80u l=80u
Xdecm vcm vssa cap_cmim w=40u l=40u       ; CMFB reference only

* STAGE 1
Xmdac1 vinp vinn r1p r1n r1p r1n cm1 cm1 vrefp vrefn vcmi vcm s1_1 s1_2 s1_3 s1_4 s1_5 s1_6
+ s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 phi1 phi1b phi1e phi1eb phi2 phi2b ib1 pd pdb vdda vssa vddd vssd mdac1
Xhold vinp vinn holdp holdn phi1e phi1eb lat1 vcmi vdda vssa sample_hold
Xsub1 holdp holdn t3 t5 t7 t9 t11 t13 lat1 phi2 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6
+ s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 vdda vssa vddd vssd sub_adc

* STAGE 2
Xmdac2 r1p r1n r2p r2n r2p r2n cm2 cm2 vrefp vrefn vcmi vcm s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 phi2 phi2b phi2e phi2eb phi1 phi1b ib2 pd pdb vdda vssa vddd vssd mdac2
Xsub2 r1p r1n t3 t5 t7 t9 t11 t13 lat2 phi1 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s2b_1 s2b_2 s2b_3 s2b_4 s2b_5 s2b_6 vdda vssa vddd vssd sub_adc

* STAGE 3
Xmdac3 r2p r2n r3p r3n r3p r3n cm3 cm3 vrefp vrefn vcmi vcm s3_1 s3_2 s3_3 s3_4 s3_5 s3_6
+ s3b_1 s3b_2 s3b_3 s3b_4 s3b_5 s3b_6 phi1 phi1b phi1e phi1eb phi2 phi2b ib3 pd pdb vdda vssa vddd vssd mdac3
Xsub3 r2p r2n t3 t5 t7 t9 t11 t13 lat1 phi2 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6
+ s3b_1 s3b_2 s3b_3 s3b_4 s3b_5 s3b_6 vdda vssa vddd vssd sub_adc

* FLASH
Xflash r3p r3n t2 t4 t6 t8 t10 t12 t14 lat2 phi1 f1 f2 f3 f4 f5 f6 f7 vdda vssa vddd vssd flash

* WIRE LOADS
* Estimates for a 300 um by 200 um floorplan at about 0.1 fF/um.
Xwvp vinp vssa cparasitic c=30f
Xwvn vinn vssa cparasitic c=30f
Xw1p r1p vssa cparasitic c=20f
Xw1n r1n vssa cparasitic c=20f
Xw2p r2p vssa cparasitic c=15f
Xw2n r2n vssa cparasitic c=15f
Xw3p r3p vssa cparasitic c=10f
Xw3n r3n vssa cparasitic c=10f
Xwphi1 phi1 vssd cparasitic c=40f
Xwphi1b phi1b vssd cparasitic c=40f
Xwphi2 phi2 vssd cparasitic c=40f
Xwphi2b phi2b vssd cparasitic c=40f
Xwphi1e phi1e vssd cparasitic c=30f
Xwphi2e phi2e vssd cparasitic c=30f
Xwlat1 lat1 vssd cparasitic c=30f
Xwlat2 lat2 vssd cparasitic c=30f
Xwcmi vcmi vssa cparasitic c=30f
.ends pearl_adc
