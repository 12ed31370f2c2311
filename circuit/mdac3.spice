.include mdac_units.spice
.include ota3.spice
.include dac_slice.spice
.include tgate.spice

.subckt mdac3 vinp vinn voutp voutn vfbp vfbn cms cmg vrefp vrefn vcmi vcm d1 d2 d3 d4 d5 d6 d1b d2b d3b d4b d5b d6b
+ ps psb pse pseb pa pab ibias pd pdb vdda vssa vddd vssd

* AMPLIFIER
* sump feeds the inverting input of outp, so Cf closes the loop from voutp. The feedback return
* (vfbp, vfbn) and the CMFB sense-to-gate link (cms, cmg) are pins so that the loop testbenches can
* break both loops. The top joins each pair.
Xamp sumn sump voutp voutn cms cmg vcm ibias pa pab ps psb pd pdb vdda vssa ota3

* CAPACITORS
Xcfp sump bfp mdac3_unit
Xc1p sump b1p mdac3_half
Xc2p sump b2p mdac3_half
Xc3p sump b3p mdac3_half
Xc4p sump b4p mdac3_half
Xc5p sump b5p mdac3_half
Xc6p sump b6p mdac3_half
Xcfn sumn bfn mdac3_unit
Xc1n sumn b1n mdac3_half
Xc2n sumn b2n mdac3_half
Xc3n sumn b3n mdac3_half
Xc4n sumn b4n mdac3_half
Xc5n sumn b5n mdac3_half
Xc6n sumn b6n mdac3_half

* INPUT SWITCHES
* The previous residue sits at mid-rail, so every plate gets a longer-channel transmission gate.
Xsfp vinp bfp ps psb vdda vssa tgate wn=0.5u wp=1u l=0.3u   ; 20 fF unit, R_on C near 0.1 ns at ss_cold
Xs1p vinp b1p ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u
Xs2p vinp b2p ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u
Xs3p vinp b3p ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u
Xs4p vinp b4p ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u
Xs5p vinp b5p ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u
Xs6p vinp b6p ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u
Xsfn vinn bfn ps psb vdda vssa tgate wn=0.5u wp=1u l=0.3u
Xs1n vinn b1n ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u
Xs2n vinn b2n ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u
Xs3n vinn b3n ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u
Xs4n vinn b4n ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u
Xs5n vinn b5n ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u
Xs6n vinn b6n ps psb vdda vssa tgate wn=0.3u wp=0.6u l=0.3u

* TOP-PLATE SWITCHES
* These open on pse and set the sampling instant. At vcmi an NMOS has 0.9 V of drive.
XMtp sump pse vcmi vssa sg13_lv_nmos w=0.5u l=0.13u   ; 80 fF node
XMtn sumn pse vcmi vssa sg13_lv_nmos w=0.5u l=0.13u

* FEEDBACK AND OUTPUT RESET
* The feedback switches close when the sampling phase ends and open when the next one begins, so the
* loop still holds the residue while the flash regenerates. lat2 fires 0.2 to 0.4 ns before the DAC
* switches open, and the decision runs on past that edge. Opened with the DAC switches, they left the
* output open-loop with their own charge on the summing node during it. Their overlap with the input switches at the end of the sampling phase comes after
* pse has taken the sample, and at its start after lat2.
Xfp bfp vfbp psb ps vdda vssa tgate wn=1u wp=2u l=0.3u   ; in the loop, pole far above crossover
Xfn bfn vfbn psb ps vdda vssa tgate wn=1u wp=2u l=0.3u
Xrst voutp voutn ps psb vdda vssa tgate wn=1u wp=2u l=0.3u ; outputs start each amplification from zero

* DAC
Xd1 b1p b1n d1 d1b pa pab vrefp vrefn vdda vssa dac_slice wp=0.6u wn=0.3u   ; scaled with the half plate
Xd2 b2p b2n d2 d2b pa pab vrefp vrefn vdda vssa dac_slice wp=0.6u wn=0.3u
Xd3 b3p b3n d3 d3b pa pab vrefp vrefn vdda vssa dac_slice wp=0.6u wn=0.3u
Xd4 b4p b4n d4 d4b pa pab vrefp vrefn vdda vssa dac_slice wp=0.6u wn=0.3u
Xd5 b5p b5n d5 d5b pa pab vrefp vrefn vdda vssa dac_slice wp=0.6u wn=0.3u
Xd6 b6p b6n d6 d6b pa pab vrefp vrefn vdda vssa dac_slice wp=0.6u wn=0.3u
.ends mdac3
