.subckt dac_slice botp botn d db pa pab vrefp vrefn vdda vssa wp=4u wn=2u

* P PLATE
XMpa botp pab xpa vdda sg13_lv_pmos w={wp} l=0.13u     ; phase device on the plate side takes the decision edge's charge
XMpb xpa db vrefp vdda sg13_lv_pmos w={wp} l=0.13u     ; PMOS for 0.85 V: 0.85 V of gate drive
XMpc botp pa xpc vssa sg13_lv_nmos w={wn} l=0.13u
XMpd xpc db vrefn vssa sg13_lv_nmos w={wn} l=0.13u     ; NMOS for 0.35 V: 0.85 V of gate drive

* N PLATE
XMna botn pab xna vdda sg13_lv_pmos w={wp} l=0.13u
XMnb xna d vrefp vdda sg13_lv_pmos w={wp} l=0.13u
XMnc botn pa xnc vssa sg13_lv_nmos w={wn} l=0.13u
XMnd xnc d vrefn vssa sg13_lv_nmos w={wn} l=0.13u
.ends dac_slice
