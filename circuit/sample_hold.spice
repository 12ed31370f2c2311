.include bootstrap_switch.spice

.subckt sample_hold vinp vinn holdp holdn phi phib vdda vssa

* SWITCHES
Xholdp vinp holdp vghp phi phib vdda vssa bootstrap_switch wmain=24u cboot_w=15.3u ; MDAC1 booster's capacitor ratio, so both boost alike at every corner
Xholdn vinn holdn vghn phi phib vdda vssa bootstrap_switch wmain=24u cboot_w=15.3u ; width sets the MDAC1 plate time constant

* HOLD CAPACITORS
Xchp holdp vssa cap_cmim w=26u l=26u          ; 1 pF: a 150 fF hold lost about 11 % to comparator kickback
Xchn holdn vssa cap_cmim w=26u l=26u
.ends sample_hold
