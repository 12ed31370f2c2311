.subckt flash inp inn t2 t4 t6 t8 t10 t12 t14 clk frz f1 f2 f3 f4 f5 f6 f7 vdda vssa vddd vssd

* SEVEN COMPARATORS
* Only q is used. Each qb stays inside the cell with no load.
Xcomp1 inp inn t2 t14 clk frz f1 f1b vdda vssa vddd vssd comparator
Xcomp2 inp inn t4 t12 clk frz f2 f2b vdda vssa vddd vssd comparator
Xcomp3 inp inn t6 t10 clk frz f3 f3b vdda vssa vddd vssd comparator
Xcomp4 inp inn t8 t8 clk frz f4 f4b vdda vssa vddd vssd comparator
Xcomp5 inp inn t10 t6 clk frz f5 f5b vdda vssa vddd vssd comparator
Xcomp6 inp inn t12 t4 clk frz f6 f6b vdda vssa vddd vssd comparator
Xcomp7 inp inn t14 t2 clk frz f7 f7b vdda vssa vddd vssd comparator
.ends flash
