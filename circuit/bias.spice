.subckt bias pd pdb ib1 ib2 ib3 vcmi vdda vssa

* CONSTANT-GM CORE
XM1 core_left vbp vdda vdda sg13_lv_pmos w=8u l=1u  ; wide, keeps XM6 out of triode
XM2 vbp vbp vdda vdda sg13_lv_pmos w=8u l=1u  ; wide, keeps XM6 out of triode
XM3 core_left pdb vbn vssa sg13_lv_nmos w=2u l=0.13u  ; cuts the branch in pd
XM4 vbp pdb core_right vssa sg13_lv_nmos w=2u l=0.13u  ; cuts the branch in pd
XM5 vbn vbn vssa vssa sg13_lv_nmos w=2u l=2u  ; unit device, 10 uA
XM6 core_right vbn degeneration vssa sg13_lv_nmos w=16u l=2u  ; eight units, K = 8
XR1 degeneration vssa vssa rppd w=0.5u l=41u  ; sets gm of XM5, about 21 kohm

* START-UP
XM7 sense_supply pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u  ; cuts the pull-up in pd
XM8 sense vssa sense_supply vdda sg13_lv_pmos w=0.3u l=10u  ; weak pull-up, well under 1 uA
XM9 sense vbn vssa vssa sg13_lv_nmos w=2u l=2u  ; a unit overpowers the pull-up once running
XM10 vbp sense vssa vssa sg13_lv_nmos w=1u l=0.13u  ; drags vbp down while the core is off
XM11 sense pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; start-up held off in pd

* POWER-DOWN CLAMPS
XM12 vbn pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u  ; holds the sinks off
XM13 vbp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u  ; holds the mirror off

* OUTPUT SINKS
XM14 ib1 pdb sink1 vssa sg13_lv_nmos w=2u l=0.13u  ; cut in pd, small drop
XM15 sink1 vbn vssa vssa sg13_lv_nmos w=2u l=2u  ; unit, 10 uA
XM16 ib2 pdb sink2 vssa sg13_lv_nmos w=2u l=0.13u  ; cut in pd, small drop
XM17 sink2 vbn vssa vssa sg13_lv_nmos w=2u l=2u  ; unit, 10 uA
XM18 ib3 pdb sink3 vssa sg13_lv_nmos w=2u l=0.13u  ; cut in pd, small drop
XM19 sink3 vbn vssa vssa sg13_lv_nmos w=2u l=2u  ; unit, 10 uA

* INPUT COMMON MODE
* vcmi is a quarter of the supply from a resistor string, which keeps the
* amplifier input pair inside its headroom at 1.08 V.
XM20 divider_top pd vdda vdda sg13_lv_pmos w=4u l=0.13u  ; cuts the string in pd
XR2 divider_top vcmi vssa rppd w=0.5u l=57u  ; 3 x 10 kohm above the tap
XR3 vcmi vssa vssa rppd w=0.5u l=18.5u  ; 10 kohm below the tap
XC1 vcmi vssa cap_cmim w=72u l=72u  ; about 7.8 pF, holds vcmi as the top plates switch
.ends bias
