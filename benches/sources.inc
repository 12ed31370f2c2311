* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* REFERENCES
Vrefp refp_src 0 0.85
Rrefp refp_src refp_l 20
Lrefp refp_l vrefp 1n
Vrefn refn_src 0 0.35
Rrefn refn_src refn_l 20
Lrefn refn_l vrefn 1n
Vcm cm_src 0 0.6
Rcm cm_src vcm 20
