.subckt bootstrap_switch vin vout vg phi phib vdda vssa wmain=4u cboot_w=16u wpull=6u

* MAIN DEVICE
XM1 vout vg vin vssa sg13_lv_nmos w={wmain} l=0.13u  ; R_on times plate C, set per instance

* BOOST CAPACITOR
XC1 top bottom cap_cmim w={cboot_w} l={cboot_w}  ; its ratio to the load on vg sets the boost, per instance

* PRECHARGE WHILE OFF
* The bottom plate is released 0.4 to 0.6 ns after phi rises. Charge sharing
* with vg would otherwise pull it below vssa and put more than the supply
* across the gate of XM8.
XM2 bottom release vssa vssa sg13_lv_nmos w=8u l=0.13u  ; holds the bottom plate against the vg pull-up
XM3 top vg vdda top sg13_lv_pmos w=1u l=0.13u  ; charges the capacitor in one phase

* GATE PULL-DOWN
* Cascoded because vg reaches vin + vdda, which would put more than the
* supply across a single device.
XM4 vg vdda gate_cascode vssa sg13_lv_nmos w={wpull} l=0.13u  ; per instance, 6u where the switch sets the sampling instant
XM5 gate_cascode phib vssa vssa sg13_lv_nmos w={wpull} l=0.13u

* BOOST WHILE ON
XM6 vg pgate top top sg13_lv_pmos w=1u l=0.13u  ; weak start: its current through XM2 dips the bottom plate 27 mV at ff_hot, 36 to 44 mV at 2 um
XM7 bottom vg vin vssa sg13_lv_nmos w=2u l=0.13u  ; lifts the capacitor onto vin
XM8 pgate phi bottom vssa sg13_lv_nmos w=0.5u l=0.13u  ; slow start of the boost, the plates catch up with vg
XM9 pgate phi vdda vdda sg13_lv_pmos w=1u l=0.13u  ; opens XM6 as soon as phi falls

* RELEASE TIMING
* At turn-off vg must fall before the bottom plate does, or XM7 sees vg high
* above a grounded plate, so the pull-up of release is weak. Its pull-down is
* starved by a resistor, which cannot put a gate beyond the rails the way a
* long starving device did.
XM10 release phi vdda vdda sg13_lv_pmos w=0.3u l=0.13u  ; XM2 on about 0.14 ns after phi falls
XM11 release phi release_starve vssa sg13_lv_nmos w=0.3u l=0.13u  ; keeps the resistor off in the off phase
XR1 release_starve vssa vssa rppd w=0.5u l=30u  ; about 16 kohm, slow release at turn-on
.ends bootstrap_switch
