.subckt tgate a b en enb vdda vssa wn=2u wp=4u l=0.3u
XMn a en b vssa sg13_lv_nmos w={wn} l={l}     ; L above minimum, lower threshold at mid-rail
XMp a enb b vdda sg13_lv_pmos w={wp} l={l}    ; about twice wn for a flat R_on over 0.35 to 0.85 V
.ends tgate
