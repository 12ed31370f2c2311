.subckt ladder vrefp vrefn pd t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda vssa

* POWER-DOWN SWITCH
* Placed at the vrefn end, where an NMOS has 0.85 V of gate drive. A minimum-length PMOS at the
* vrefp end would need about 300 um for the same resistance. In power-down the gate sits 0.35 V
* below the source, so the width costs no leakage.
XMpd t0 pdb vrefn vssa sg13_lv_nmos w=40u l=0.13u       ; minimum L cuts the string, about 30 ohm at tt
XMinvp pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u     ; small, static in both states
XMinvn pdb pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u     ; small, static in both states

* RESISTOR STRING
Xr16 vrefp t15 vssa rppd w=1u l=4u                         ; about 1.1 kohm, 28 uA in the string at tt
Xr15 t15 t14 vssa rppd w=1u l=4u
Xr14 t14 t13 vssa rppd w=1u l=4u
Xr13 t13 t12 vssa rppd w=1u l=4u
Xr12 t12 t11 vssa rppd w=1u l=4u
Xr11 t11 t10 vssa rppd w=1u l=4u
Xr10 t10 t9 vssa rppd w=1u l=4u
Xr9 t9 t8 vssa rppd w=1u l=4u
Xr8 t8 t7 vssa rppd w=1u l=4u
Xr7 t7 t6 vssa rppd w=1u l=4u
Xr6 t6 t5 vssa rppd w=1u l=4u
Xr5 t5 t4 vssa rppd w=1u l=4u
Xr4 t4 t3 vssa rppd w=1u l=4u
Xr3 t3 t2 vssa rppd w=1u l=4u
Xr2 t2 t1 vssa rppd w=1u l=4u
Xr1 t1 t0 vssa rppd w=1u l=4u

* TAP DECOUPLING
Xc2 t2 vssa cap_cmim w=28u l=28u                         ; 1.18 pF nominal, 1 pF at the low MIM corner
Xc3 t3 vssa cap_cmim w=28u l=28u
Xc4 t4 vssa cap_cmim w=28u l=28u
Xc5 t5 vssa cap_cmim w=28u l=28u
Xc6 t6 vssa cap_cmim w=28u l=28u
Xc7 t7 vssa cap_cmim w=28u l=28u
Xc8 t8 vssa cap_cmim w=28u l=28u
Xc9 t9 vssa cap_cmim w=28u l=28u
Xc10 t10 vssa cap_cmim w=28u l=28u
Xc11 t11 vssa cap_cmim w=28u l=28u
Xc12 t12 vssa cap_cmim w=28u l=28u
Xc13 t13 vssa cap_cmim w=28u l=28u
Xc14 t14 vssa cap_cmim w=28u l=28u
.ends ladder
