.include bootstrap_switch.spice

.subckt sample_hold vinp vinn holdp holdn phi phib lat vcmi vdda vssa

* SWITCHES
Xholdp vinp holdp vghp phi phib vdda vssa bootstrap_switch wmain=24u cboot_w=15.3u ; boosts as the drawn MDAC1 booster does at every corner
Xholdn vinn holdn vghn phi phib vdda vssa bootstrap_switch wmain=24u cboot_w=15.3u ; width sets the MDAC1 plate time constant

* HOLD CAPACITORS
Xchp holdp returnp cap_cmim w=26u l=26u       ; 1 pF: a 150 fF hold lost about 11 % to comparator kickback
Xchn holdn returnn cap_cmim w=26u l=26u

* RETURN TO VCMI
* Each hold returns to vcmi through an NMOS biased as MDAC1's summing-node switch is, so that the two
* time constants move together over the corners. A return to ground with the full supply on its gate
* moved 15 % between tt and ss_cold, against 55 % for that switch. No current flows once the hold
* switch is open, so the hold still reads vin against ground when lat rises.
XMrp returnp vdda vcmi vssa sg13_lv_nmos w=20u l=0.13u  ; with the 24u switch, tracks the plates within 8 % (1.8, 7.9 and 1.4 % at tt, ss_cold and ff_hot)
XMrn returnn vdda vcmi vssa sg13_lv_nmos w=20u l=0.13u

* TURN-OFF CHARGE RETURN
* The switches leave their channel charge on the holds as they open, which takes the holds' common mode
* about 20 to 30 mV below vcm, and the two-pair comparator scales its threshold with that difference.
* lat rises once the switches are off, as the comparators start to integrate, and returns the charge.
Xcrp lat holdp cap_cmim w=3.9u l=3.9u         ; about 23 fF, 27 mV on the 1 pF hold and its comparators
Xcrn lat holdn cap_cmim w=3.9u l=3.9u
.ends sample_hold
