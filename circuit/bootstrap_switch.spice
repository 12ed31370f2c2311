.subckt bootstrap_switch vin vout vg phi phib vdda vssa wmain=4u cboot_w=16u

* MAIN DEVICE
XM1 vout vg vin vssa sg13_lv_nmos w={wmain} l=0.13u  ; R_on times plate C, set per instance

* BOOST CAPACITOR
XC1 top bottom cap_cmim w={cboot_w} l={cboot_w}  ; about ten times the load on vg

* PRECHARGE WHILE OFF
* The bottom plate is released a few hundred picoseconds after phi rises.
* Charge sharing with vg would otherwise pull it below vssa and put more
* than the supply across the gate of XM8.
XM2 bottom release vssa vssa sg13_lv_nmos w=4u l=0.13u  ; holds the bottom plate against the vg pull-down
XM3 top vg vdda top sg13_lv_pmos w=1u l=0.13u  ; charges the capacitor in one phase

* The gate pull-down is cascoded because vg reaches vin + vdda, which
* would put more than the supply across a single device.
XM4 vg vdda gate_cascode vssa sg13_lv_nmos w=2u l=0.13u  ; vg off in about 0.2 ns
XM5 gate_cascode phib vssa vssa sg13_lv_nmos w=2u l=0.13u  ; vg off in about 0.2 ns

* BOOST WHILE ON
XM6 vg pgate top top sg13_lv_pmos w=2u l=0.13u  ; charges vg within a nanosecond
XM7 bottom vg vin vssa sg13_lv_nmos w=2u l=0.13u  ; lifts the capacitor onto vin
XM8 pgate phi_hold bottom vssa sg13_lv_nmos w=1u l=0.13u  ; starts the boost, then tracks vin
XM9 pgate phi_hold vdda vdda sg13_lv_pmos w=1u l=0.13u  ; holds XM6 off, minimum leakage

* LOCAL TIMING
* The slow edges come from long devices behind minimum-length switches. A
* long device at the output would couple phi through its large gate and
* push the node well beyond the rails.
XM10 release phi vdda vdda sg13_lv_pmos w=1u l=0.13u  ; fast turn-on of XM2
XM11 release phi release_starve vssa sg13_lv_nmos w=0.3u l=0.13u  ; keeps the long device off the output
XM12 release_starve vdda vssa vssa sg13_lv_nmos w=0.3u l=2u  ; slow release, about 0.4 ns

* XM6 is kept on for a few hundred picoseconds after phi falls, so vg
* follows the top plate down while XM2 grounds the bottom plate. Opening
* it at once would strand vg high above the falling bottom plate.
XM13 phi_delay phi delay_starve vdda sg13_lv_pmos w=0.3u l=0.13u  ; keeps the long device off the output
XM14 delay_starve vssa vdda vdda sg13_lv_pmos w=0.3u l=2u  ; slow rise, about 0.4 ns
XM15 phi_delay phi vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; fast fall, boost starts at once
XM16 phi_hold phi_delay vdda vdda sg13_lv_pmos w=0.5u l=0.13u  ; drives XM8 and XM9
XM17 phi_hold phi_delay vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; drives XM8 and XM9
.ends bootstrap_switch
