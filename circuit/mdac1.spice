.include mdac_units.spice
.include ota1.spice
.include bootstrap_switch.spice
.include dac_slice.spice
.include tgate.spice

.subckt mdac1 vinp vinn voutp voutn vfbp vfbn cms cmg vrefp vrefn vcmi vcm d1 d2 d3 d4 d5 d6 d1b d2b d3b d4b d5b d6b
+ ps psb pse pseb pa pab ibias pd pdb vdda vssa vddd vssd

* AMPLIFIER
* sump feeds the inverting input of outp, so Cf closes the loop from voutp. The feedback return
* (vfbp, vfbn) and the CMFB sense-to-gate link (cms, cmg) are pins so that the loop testbenches can
* break both loops. The top joins each pair.
Xamp sumn sump voutp voutn cms cmg vcm ibias pa pab ps psb pd pdb vdda vssa ota1

* CAPACITORS
Xcfp sump bfp mdac1_unit
Xc1p sump b1p mdac1_half
Xc2p sump b2p mdac1_half
Xc3p sump b3p mdac1_half
Xc4p sump b4p mdac1_half
Xc5p sump b5p mdac1_half
Xc6p sump b6p mdac1_half
Xcfn sumn bfn mdac1_unit
Xc1n sumn b1n mdac1_half
Xc2n sumn b2n mdac1_half
Xc3n sumn b3n mdac1_half
Xc4n sumn b4n mdac1_half
Xc5n sumn b5n mdac1_half
Xc6n sumn b6n mdac1_half

* INPUT SWITCHES
* One booster a side drives seven main devices, so all plates see the same gate-source voltage.
* The summing-node switches set the sampling instant here, so the boosters can pull their gates down
* slowly. Through 2 um, vg no longer reaches ground while the boost capacitor still stands at vin plus
* the boost, which put 1.43 to 1.47 V across XM3 of the drawn booster at turn-off.
Xbsp vinp bfp vgp ps psb vdda vssa bootstrap_switch wmain=4u cboot_w=22u wpull=2u ; the hold's boost with 64 fF of drawn wiring on vgp (74 fF on the present layout)
XMs1p b1p vgp vinp vssa sg13_lv_nmos w=2.8u l=0.13u  ; drawn half plate has 70 fF of wiring beside its 75 fF, so more than half of 4u
XMs2p b2p vgp vinp vssa sg13_lv_nmos w=2.8u l=0.13u
XMs3p b3p vgp vinp vssa sg13_lv_nmos w=2.8u l=0.13u
XMs4p b4p vgp vinp vssa sg13_lv_nmos w=2.8u l=0.13u
XMs5p b5p vgp vinp vssa sg13_lv_nmos w=2.8u l=0.13u
XMs6p b6p vgp vinp vssa sg13_lv_nmos w=2.8u l=0.13u
Xbsn vinn bfn vgn ps psb vdda vssa bootstrap_switch wmain=4u cboot_w=22u wpull=2u
XMs1n b1n vgn vinn vssa sg13_lv_nmos w=2.8u l=0.13u
XMs2n b2n vgn vinn vssa sg13_lv_nmos w=2.8u l=0.13u
XMs3n b3n vgn vinn vssa sg13_lv_nmos w=2.8u l=0.13u
XMs4n b4n vgn vinn vssa sg13_lv_nmos w=2.8u l=0.13u
XMs5n b5n vgn vinn vssa sg13_lv_nmos w=2.8u l=0.13u
XMs6n b6n vgn vinn vssa sg13_lv_nmos w=2.8u l=0.13u

* TOP-PLATE SWITCHES
* These open on pse and set the sampling instant. At vcmi an NMOS has 0.9 V of drive. All seven
* plates of a side charge through this one device, so its resistance adds to every plate's own time
* constant, and the sub-ADC1 hold copies it with a series device to vcmi.
XMtp sump pse vcmi vssa sg13_lv_nmos w=16u l=0.13u    ; 65 ohm at tt on 608 fF, 0.04 ns
XMtn sumn pse vcmi vssa sg13_lv_nmos w=16u l=0.13u

* FEEDBACK AND OUTPUT RESET
* The feedback switches close when phi1 ends and open when the next phi1 begins, so the loop still
* holds the summing nodes when the DAC switches open at the end of phi2. Opened with phi2, they left
* the summing nodes and all seven plates floating in the gap, and the charge of the opening switches
* lifted them by about 0.38 V, which put 1.5 V across the off main devices at ff_hot. Their brief
* overlap with the input switches at the end of phi1 comes after phi1e has taken the sample.
Xfp bfp vfbp psb ps vdda vssa tgate wn=6u wp=12u l=0.3u   ; in the loop: 40 ohm range, pole far above crossover
Xfn bfn vfbn psb ps vdda vssa tgate wn=6u wp=12u l=0.3u
Xrst voutp voutn ps psb vdda vssa tgate wn=2u wp=4u l=0.3u ; outputs start each amplification from zero

* DAC
Xd1 b1p b1n d1 d1b pa pab vrefp vrefn vdda vssa dac_slice wp=4u wn=2u   ; 2.2 kohm path, 0.17 ns on 75 fF
Xd2 b2p b2n d2 d2b pa pab vrefp vrefn vdda vssa dac_slice wp=4u wn=2u
Xd3 b3p b3n d3 d3b pa pab vrefp vrefn vdda vssa dac_slice wp=4u wn=2u
Xd4 b4p b4n d4 d4b pa pab vrefp vrefn vdda vssa dac_slice wp=4u wn=2u
Xd5 b5p b5n d5 d5b pa pab vrefp vrefn vdda vssa dac_slice wp=4u wn=2u
Xd6 b6p b6n d6 d6b pa pab vrefp vrefn vdda vssa dac_slice wp=4u wn=2u
.ends mdac1
