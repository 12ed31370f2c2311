* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* REFERENCES
* Package pin and board trace ahead of each bond wire. Without them the node between source and
* wire has no capacitance, and the step control stalls there at ss_cold.
Vrefp refp_src 0 0.85
Rrefp refp_src refp_l 20
Cpadp refp_l 0 1p
Lrefp refp_l vrefp 1n
Vrefn refn_src 0 0.35
Rrefn refn_src refn_l 20
Cpadn refn_l 0 1p
Lrefn refn_l vrefn 1n
Vcm cm_src 0 0.6
Rcm cm_src vcm 20
