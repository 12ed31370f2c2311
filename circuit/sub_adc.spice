.subckt sub_adc inp inn t3 t5 t7 t9 t11 t13 clk frz d1 d2 d3 d4 d5 d6 d1b d2b d3b d4b d5b d6b vdda vssa vddd vssd

* SIX COMPARATORS
Xcomp1 inp inn t3 t13 clk frz d1 d1b vdda vssa vddd vssd comparator
Xcomp2 inp inn t5 t11 clk frz d2 d2b vdda vssa vddd vssd comparator
Xcomp3 inp inn t7 t9 clk frz d3 d3b vdda vssa vddd vssd comparator
Xcomp4 inp inn t9 t7 clk frz d4 d4b vdda vssa vddd vssd comparator
Xcomp5 inp inn t11 t5 clk frz d5 d5b vdda vssa vddd vssd comparator
Xcomp6 inp inn t13 t3 clk frz d6 d6b vdda vssa vddd vssd comparator
.ends sub_adc
