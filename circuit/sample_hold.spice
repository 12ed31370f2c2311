.include bootstrap_switch.spice

.subckt sample_hold vinp vinn holdp holdn phi phib vdda vssa

* SWITCHES
Xholdp vinp holdp vghp phi phib vdda vssa bootstrap_switch wmain=27u cboot_w=28u   ; 27 um on 1 pF, the width per fF of the MDAC1 Cf switch
Xholdn vinn holdn vghn phi phib vdda vssa bootstrap_switch wmain=27u cboot_w=28u

* HOLD CAPACITORS
Xchp holdp vssa cap_cmim w=26u l=26u          ; 1 pF: a 150 fF hold lost about 11 % to comparator kickback
Xchn holdn vssa cap_cmim w=26u l=26u
.ends sample_hold
