.subckt bootstrap_switch vin vout vg phi phib vdda vssa wmain=4u cboot_w=16u

* MAIN DEVICE
XM1 vout vg vin vssa sg13_lv_nmos w={wmain} l=0.13u  ; R_on times plate C, set per instance

* BOOST CAPACITOR
XC1 top bottom cap_cmim w={cboot_w} l={cboot_w}  ; about ten times the load on vg

* PRECHARGE WHILE OFF
XM2 bottom phib vssa vssa sg13_lv_nmos w=1u l=0.13u  ; charges the capacitor in one phase
XM3 top vg vdda top sg13_lv_pmos w=1u l=0.13u  ; charges the capacitor in one phase

* The gate pull-down is cascoded because vg reaches vin + vdda, which
* would put more than the supply across a single device.
XM4 vg vdda gate_cascode vssa sg13_lv_nmos w=1u l=0.13u  ; turn-off in about 0.2 ns
XM5 gate_cascode phib vssa vssa sg13_lv_nmos w=1u l=0.13u  ; turn-off in about 0.2 ns

* BOOST WHILE ON
XM6 vg pgate top top sg13_lv_pmos w=2u l=0.13u  ; charges vg within a nanosecond
XM7 bottom vg vin vssa sg13_lv_nmos w=2u l=0.13u  ; lifts the capacitor onto vin
XM8 pgate phi bottom vssa sg13_lv_nmos w=1u l=0.13u  ; starts the boost, then tracks vin
XM9 pgate phi vdda vdda sg13_lv_pmos w=1u l=0.13u  ; holds XM6 off, minimum leakage
.ends bootstrap_switch
