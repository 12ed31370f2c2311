.subckt comparator inp inn refp refn clk frz q qb vdda vssa vddd vssd

* STRONGARM
XMtail tail clk vssa vssa sg13_lv_nmos w=4u l=0.13u      ; minimum L, only device across vdda in reset
XMinp da inp tail vssa sg13_lv_nmos w=1.35u l=0.6u       ; 0.81 um^2 for offset, narrow for less kickback
XMrefn da refn tail vssa sg13_lv_nmos w=1.35u l=0.6u     ; threshold pair equal to signal pair
XMinn db inn tail vssa sg13_lv_nmos w=1.35u l=0.6u       ; 0.81 um^2 for offset, narrow for less kickback
XMrefp db refp tail vssa sg13_lv_nmos w=1.35u l=0.6u     ; threshold pair equal to signal pair
XMna outa outb da vssa sg13_lv_nmos w=1.5u l=0.25u       ; L above minimum for lower Vth at ss_cold
XMnb outb outa db vssa sg13_lv_nmos w=1.5u l=0.25u       ; L above minimum for lower Vth at ss_cold
XMpa outa outb vdda vdda sg13_lv_pmos w=1.5u l=0.2u      ; slightly long L, regeneration near mid-rail
XMpb outb outa vdda vdda sg13_lv_pmos w=1.5u l=0.2u      ; slightly long L, regeneration near mid-rail

* KICKBACK COMPENSATION
* The input devices draw their channel charge from the node they read when the tail falls, and that
* charge follows each gate's own voltage, so it takes a share of the signal rather than a common step.
* Each gate therefore also carries an NMOS whose source and drain are on a delayed copy of the clock:
* its channel is present in reset and leaves as clkd rises, which returns the same gate-dependent charge.
* The resistor keeps the dummies off the clock line's edge and lets their charge return as the tail
* falls rather than ahead of it, since a residue node of a few hundred fF would otherwise jump.
XRd clk clkd vssa rppd w=0.5u l=10u                  ; about 5 kohm, 0.2 ns with the four dummies
XDkp clkd inp clkd vssa sg13_lv_nmos w=1.2u l=0.6u   ; input L, W set by the kick of six cells on 1 pF
XDkn clkd inn clkd vssa sg13_lv_nmos w=1.2u l=0.6u
XDkrp clkd refp clkd vssa sg13_lv_nmos w=1.2u l=0.6u
XDkrn clkd refn clkd vssa sg13_lv_nmos w=1.2u l=0.6u

* PRECHARGE
XMra outa clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u      ; small, 23 ns to precharge
XMrb outb clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u      ; small, 23 ns to precharge
XMrda da clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u       ; clears the memory of the last decision
XMrdb db clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u       ; clears the memory of the last decision

* GATED SR LATCH
* Each side is an OAI21 gate. Raising frz disables the set input but keeps the feedback path,
* so the frozen state is held statically rather than on a floating node.
* XMqp2 and XMbp2 load the StrongARM outputs by an amount that depends on the held state, which
* pulls the trip point toward the opposite of the last decision. Keep them narrow: at 1.5 um the
* shift is about 2.5 mV, at 2.5 um about 4.5 mV.
XMqp1 q qb vddd vddd sg13_lv_pmos w=0.5u l=0.13u         ; keeper only, narrow for leakage
XMqp2 q outa hq vddd sg13_lv_pmos w=1.5u l=0.13u         ; narrow, see above
XMqp3 hq frz vddd vddd sg13_lv_pmos w=5u l=0.13u         ; wide, in series with the narrow set device
XMqn1 q qb mq vssd sg13_lv_nmos w=3u l=0.13u             ; q falls only after qb rises, so this path is wide
XMqn2 mq outa vssd vssd sg13_lv_nmos w=1.5u l=0.13u      ; series with XMqn1
XMqn3 mq frz vssd vssd sg13_lv_nmos w=3u l=0.13u         ; series with XMqn1
XMbp1 qb q vddd vddd sg13_lv_pmos w=0.5u l=0.13u         ; keeper only, narrow for leakage
XMbp2 qb outb hqb vddd sg13_lv_pmos w=1.5u l=0.13u       ; narrow, see above
XMbp3 hqb frz vddd vddd sg13_lv_pmos w=5u l=0.13u        ; wide, in series with the narrow set device
XMbn1 qb q mqb vssd sg13_lv_nmos w=3u l=0.13u            ; qb falls only after q rises, so this path is wide
XMbn2 mqb outb vssd vssd sg13_lv_nmos w=1.5u l=0.13u     ; series with XMbn1
XMbn3 mqb frz vssd vssd sg13_lv_nmos w=3u l=0.13u        ; series with XMbn1
.ends comparator
