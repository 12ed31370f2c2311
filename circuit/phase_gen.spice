.subckt phase_gen clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig vddd vssd

* RECEIVER AND PD GATING
XM1 pdb pd vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM2 pdb pd vddd vddd sg13_lv_pmos w=1u l=0.13u  ; logic size
XM3 request2 clk vssd vssd sg13_lv_nmos w=1u l=0.13u  ; first gate, clock stops here
XM4 request2 pd vssd vssd sg13_lv_nmos w=1u l=0.13u  ; first gate, clock stops here
XM5 request2_stack clk vddd vddd sg13_lv_pmos w=4u l=0.13u  ; first gate, clock stops here
XM6 request2 pd request2_stack vddd sg13_lv_pmos w=4u l=0.13u  ; first gate, clock stops here
XM7 request1 request2 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM8 request1 pd vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM9 request1_stack request2 vddd vddd sg13_lv_pmos w=2u l=0.13u  ; logic size
XM10 request1 pd request1_stack vddd sg13_lv_pmos w=2u l=0.13u  ; logic size
XM11 request2_b request2 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM12 request2_b request2 vddd vddd sg13_lv_pmos w=1u l=0.13u  ; logic size
XM13 request1_b request1 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM14 request1_b request1 vddd vddd sg13_lv_pmos w=1u l=0.13u  ; logic size

* NON-OVERLAP CORE
XM15 early1 request1_b vssd vssd sg13_lv_nmos w=1u l=0.13u  ; drives three chains
XM16 early1 phi2_delayed vssd vssd sg13_lv_nmos w=1u l=0.13u  ; drives three chains
XM17 early1_stack request1_b vddd vddd sg13_lv_pmos w=4u l=0.13u  ; drives three chains
XM18 early1 phi2_delayed early1_stack vddd sg13_lv_pmos w=4u l=0.13u  ; drives three chains
XM19 early2 request2_b vssd vssd sg13_lv_nmos w=1u l=0.13u  ; drives three chains
XM20 early2 phi1_delayed vssd vssd sg13_lv_nmos w=1u l=0.13u  ; drives three chains
XM21 early2_stack request2_b vddd vddd sg13_lv_pmos w=4u l=0.13u  ; drives three chains
XM22 early2 phi1_delayed early2_stack vddd sg13_lv_pmos w=4u l=0.13u  ; drives three chains

* GAP DELAY 1
* The gap and clk_dig delays are rppd and MIM ramps, so most of their
* length does not depend on the supply.
XM23 phi1_ramp_drive phi1 vssd vssd sg13_lv_nmos w=1u l=0.13u  ; small against the resistor
XM24 phi1_ramp_drive phi1 vddd vddd sg13_lv_pmos w=2u l=0.13u  ; small against the resistor
XR1 phi1_ramp_drive phi1_ramp vssd rppd w=0.5u l=17u  ; 34 squares, about 9 kohm
XC1 phi1_ramp vssd cap_cmim w=8u l=8u  ; about 100 fF, RC sets the gap
XM25 phi1_delayed phi1_ramp vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM26 phi1_delayed phi1_ramp vddd vddd sg13_lv_pmos w=1u l=0.13u  ; logic size

* GAP DELAY 2
XM27 phi2_ramp_drive phi2 vssd vssd sg13_lv_nmos w=1u l=0.13u  ; small against the resistor
XM28 phi2_ramp_drive phi2 vddd vddd sg13_lv_pmos w=2u l=0.13u  ; small against the resistor
XR2 phi2_ramp_drive phi2_ramp vssd rppd w=0.5u l=17u  ; 34 squares, about 9 kohm
XC2 phi2_ramp vssd cap_cmim w=8u l=8u  ; about 100 fF, RC sets the gap
XM29 phi2_delayed phi2_ramp vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM30 phi2_delayed phi2_ramp vddd vddd sg13_lv_pmos w=1u l=0.13u  ; logic size

* EARLY OFFSET 1
XM31 early1_ramp_drive early1 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; small against the resistor
XM32 early1_ramp_drive early1 vddd vddd sg13_lv_pmos w=1u l=0.13u  ; small against the resistor
XR3 early1_ramp_drive early1_ramp vssd rppd w=0.5u l=2u  ; 4 squares, about 1.1 kohm
XC3 early1_ramp vssd cap_cmim w=5.5u l=5.5u  ; about 45 fF, with the two inverters sets the 0.3 ns offset
XM33 early1_delayed early1_ramp vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM34 early1_delayed early1_ramp vddd vddd sg13_lv_pmos w=1u l=0.13u  ; logic size
XM35 early1_b early1 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM36 early1_b early1 vddd vddd sg13_lv_pmos w=1u l=0.13u  ; logic size
XM37 late1_b early1 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM38 late1_b early1_delayed vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM39 late1_b_stack early1 vddd vddd sg13_lv_pmos w=2u l=0.13u  ; logic size
XM40 late1_b early1_delayed late1_b_stack vddd sg13_lv_pmos w=2u l=0.13u  ; logic size

* EARLY OFFSET 2
XM41 early2_ramp_drive early2 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; small against the resistor
XM42 early2_ramp_drive early2 vddd vddd sg13_lv_pmos w=1u l=0.13u  ; small against the resistor
XR4 early2_ramp_drive early2_ramp vssd rppd w=0.5u l=2u  ; 4 squares, about 1.1 kohm
XC4 early2_ramp vssd cap_cmim w=5.5u l=5.5u  ; about 45 fF, with the two inverters sets the 0.3 ns offset
XM43 early2_delayed early2_ramp vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM44 early2_delayed early2_ramp vddd vddd sg13_lv_pmos w=1u l=0.13u  ; logic size
XM45 early2_b early2 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM46 early2_b early2 vddd vddd sg13_lv_pmos w=1u l=0.13u  ; logic size
XM47 late2_b early2 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM48 late2_b early2_delayed vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM49 late2_b_stack early2 vddd vddd sg13_lv_pmos w=2u l=0.13u  ; logic size
XM50 late2_b early2_delayed late2_b_stack vddd sg13_lv_pmos w=2u l=0.13u  ; logic size

* PHASE 1 DRIVERS
* The two final devices of each phase have gates of their own. The one that turns on moves first
* and the one still holding the phase lets go after it, so the held phase takes the gate charge
* through a conducting device. With one shared gate the phases went 30 to 45 mV beyond the rails at
* ff_hot, and the boosters' gates saw that on top of the supply.
XM51 phi1e_a early1_b vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM52 phi1e_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM53 phi1e_a_stack early1_b vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM54 phi1e_a pd phi1e_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM55 phi1e_ngate phi1e_a vssd_gated_pre vssd sg13_lv_nmos w=2u l=0.13u  ; weak, the pull-down lets go after the pull-up is on
XM56 phi1e_ngate phi1e_a vddd vddd sg13_lv_pmos w=12u l=0.13u  ; pull-down on first
XM139 phi1e_pgate phi1e_a vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; pull-up on first
XM140 phi1e_pgate phi1e_a vddd vddd sg13_lv_pmos w=6u l=0.13u  ; weak, the pull-up lets go after the pull-down is on
XM57 phi1e phi1e_ngate vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM58 phi1e phi1e_pgate vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM59 phi1eb_ngate phi1e_ngate vssd vssd sg13_lv_nmos w=1u l=0.13u  ; weak, as above
XM60 phi1eb_ngate phi1e_ngate vddd_gated_pre vddd sg13_lv_pmos w=6u l=0.13u
XM141 phi1eb_pgate phi1e_ngate vssd vssd sg13_lv_nmos w=5u l=0.13u
XM142 phi1eb_pgate phi1e_ngate vddd_gated_pre vddd sg13_lv_pmos w=3u l=0.13u  ; weak, as above
XM61 phi1eb phi1eb_ngate vssd_gated vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns
XM62 phi1eb phi1eb_pgate vddd vddd sg13_lv_pmos w=56u l=0.13u  ; 0.5 pF in under 0.2 ns
XM63 phi1_a late1_b vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM64 phi1_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM65 phi1_a_stack late1_b vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM66 phi1_a pd phi1_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM67 phi1_ngate phi1_a vssd_gated_pre vssd sg13_lv_nmos w=2u l=0.13u  ; weak, the pull-down lets go after the pull-up is on
XM68 phi1_ngate phi1_a vddd vddd sg13_lv_pmos w=12u l=0.13u  ; pull-down on first
XM143 phi1_pgate phi1_a vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; pull-up on first
XM144 phi1_pgate phi1_a vddd vddd sg13_lv_pmos w=6u l=0.13u  ; weak, the pull-up lets go after the pull-down is on
XM69 phi1 phi1_ngate vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM70 phi1 phi1_pgate vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM71 phi1b_ngate phi1_ngate vssd vssd sg13_lv_nmos w=1u l=0.13u  ; weak, as above
XM72 phi1b_ngate phi1_ngate vddd_gated_pre vddd sg13_lv_pmos w=6u l=0.13u
XM145 phi1b_pgate phi1_ngate vssd vssd sg13_lv_nmos w=5u l=0.13u
XM146 phi1b_pgate phi1_ngate vddd_gated_pre vddd sg13_lv_pmos w=3u l=0.13u  ; weak, as above
XM73 phi1b phi1b_ngate vssd_gated vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns
XM74 phi1b phi1b_pgate vddd vddd sg13_lv_pmos w=56u l=0.13u  ; 0.5 pF in under 0.2 ns

* COMPARATOR CLOCK 1
* lat1 fires sub-ADC1 on its hold capacitors, so it waits for an RC ramp: the hold switch's gate
* needs about 0.25 ns after phi1e to fall below threshold at ss_cold.
XM75 lat1_a early1 vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM76 lat1_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM77 lat1_a_stack early1 vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM78 lat1_a pd lat1_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM79 lat1_pad1 lat1_a vssd vssd sg13_lv_nmos w=1u l=0.13u  ; small against the resistor
XM80 lat1_pad1 lat1_a vddd vddd sg13_lv_pmos w=2u l=0.13u  ; small against the resistor
XR5 lat1_pad1 lat1_ramp vssd rppd w=0.5u l=5u  ; 10 squares, about 2.7 kohm
XC5 lat1_ramp vssd cap_cmim w=8u l=8u  ; about 100 fF, lat1 after the hold device is off
XM81 lat1_pad2 lat1_ramp vssd vssd sg13_lv_nmos w=1u l=0.13u  ; logic size
XM82 lat1_pad2 lat1_ramp vddd vddd sg13_lv_pmos w=2u l=0.13u  ; logic size
XM83 lat1_b lat1_pad2 vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; fanout four into the final stage
XM84 lat1_b lat1_pad2 vddd vddd sg13_lv_pmos w=20u l=0.13u  ; fanout four into the final stage
XM85 lat1 lat1_b vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM86 lat1 lat1_b vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header

* PHASE 2 DRIVERS
XM87 phi2e_a early2_b vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM88 phi2e_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM89 phi2e_a_stack early2_b vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM90 phi2e_a pd phi2e_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM91 phi2e_ngate phi2e_a vssd_gated_pre vssd sg13_lv_nmos w=2u l=0.13u  ; weak, the pull-down lets go after the pull-up is on
XM92 phi2e_ngate phi2e_a vddd vddd sg13_lv_pmos w=12u l=0.13u  ; pull-down on first
XM147 phi2e_pgate phi2e_a vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; pull-up on first
XM148 phi2e_pgate phi2e_a vddd vddd sg13_lv_pmos w=6u l=0.13u  ; weak, the pull-up lets go after the pull-down is on
XM93 phi2e phi2e_ngate vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM94 phi2e phi2e_pgate vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM95 phi2eb_ngate phi2e_ngate vssd vssd sg13_lv_nmos w=1u l=0.13u  ; weak, as above
XM96 phi2eb_ngate phi2e_ngate vddd_gated_pre vddd sg13_lv_pmos w=6u l=0.13u
XM149 phi2eb_pgate phi2e_ngate vssd vssd sg13_lv_nmos w=5u l=0.13u
XM150 phi2eb_pgate phi2e_ngate vddd_gated_pre vddd sg13_lv_pmos w=3u l=0.13u  ; weak, as above
XM97 phi2eb phi2eb_ngate vssd_gated vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns
XM98 phi2eb phi2eb_pgate vddd vddd sg13_lv_pmos w=56u l=0.13u  ; 0.5 pF in under 0.2 ns
XM99 phi2_a late2_b vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM100 phi2_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM101 phi2_a_stack late2_b vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM102 phi2_a pd phi2_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM103 phi2_ngate phi2_a vssd_gated_pre vssd sg13_lv_nmos w=2u l=0.13u  ; weak, the pull-down lets go after the pull-up is on
XM104 phi2_ngate phi2_a vddd vddd sg13_lv_pmos w=12u l=0.13u  ; pull-down on first
XM151 phi2_pgate phi2_a vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; pull-up on first
XM152 phi2_pgate phi2_a vddd vddd sg13_lv_pmos w=6u l=0.13u  ; weak, the pull-up lets go after the pull-down is on
XM105 phi2 phi2_ngate vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM106 phi2 phi2_pgate vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM107 phi2b_ngate phi2_ngate vssd vssd sg13_lv_nmos w=1u l=0.13u  ; weak, as above
XM108 phi2b_ngate phi2_ngate vddd_gated_pre vddd sg13_lv_pmos w=6u l=0.13u
XM153 phi2b_pgate phi2_ngate vssd vssd sg13_lv_nmos w=5u l=0.13u
XM154 phi2b_pgate phi2_ngate vddd_gated_pre vddd sg13_lv_pmos w=3u l=0.13u  ; weak, as above
XM109 phi2b phi2b_ngate vssd_gated vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns
XM110 phi2b phi2b_pgate vddd vddd sg13_lv_pmos w=56u l=0.13u  ; 0.5 pF in under 0.2 ns

* COMPARATOR CLOCK 2
XM111 lat2_a early2 vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM112 lat2_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM113 lat2_a_stack early2 vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM114 lat2_a pd lat2_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM115 lat2_pad1 lat2_a vssd vssd sg13_lv_nmos w=1u l=0.13u  ; delay pad
XM116 lat2_pad1 lat2_a vddd vddd sg13_lv_pmos w=2u l=0.13u  ; delay pad
XM117 lat2_pad2 lat2_pad1 vssd vssd sg13_lv_nmos w=1u l=0.13u  ; delay pad
XM118 lat2_pad2 lat2_pad1 vddd vddd sg13_lv_pmos w=2u l=0.13u  ; delay pad
XM119 lat2_b lat2_pad2 vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; fanout four into the final stage
XM120 lat2_b lat2_pad2 vddd vddd sg13_lv_pmos w=20u l=0.13u  ; fanout four into the final stage
XM121 lat2 lat2_b vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM122 lat2 lat2_b vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header

* LOGIC CLOCK
XM123 clock_ramp_drive phi2_a vssd vssd sg13_lv_nmos w=1u l=0.13u  ; small against the resistor
XM124 clock_ramp_drive phi2_a vddd vddd sg13_lv_pmos w=2u l=0.13u  ; small against the resistor
XR6 clock_ramp_drive clock_ramp vssd rppd w=0.5u l=38u  ; 76 squares, about 20 kohm
XC6 clock_ramp vssd cap_cmim w=9u l=9u  ; about 125 fF, RC sets the 2.5 ns lag
XM125 clk_dig_a clock_ramp vssd vssd sg13_lv_nmos w=2u l=0.13u  ; wide n, threshold near midrail
XM126 clk_dig_a pd vssd vssd sg13_lv_nmos w=2u l=0.13u  ; wide n, threshold near midrail
XM127 clk_dig_a_stack clock_ramp vddd vddd sg13_lv_pmos w=6u l=0.13u  ; wide n, threshold near midrail
XM128 clk_dig_a pd clk_dig_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; wide n, threshold near midrail
XM129 clk_dig_b clk_dig_a vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; fanout four into the final stage
XM130 clk_dig_b clk_dig_a vddd vddd sg13_lv_pmos w=20u l=0.13u  ; fanout four into the final stage
XM131 clk_dig clk_dig_b vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM132 clk_dig clk_dig_b vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header

* DRIVER HEADER AND FOOTER
* Every driver stage sits on a gated rail on the side whose device is off
* in pd, so its leakage is stacked behind the header or footer while the
* conducting side still holds the output at its safe level.
* The headers turn off through a weak driver. A fast pd edge on 860 um of
* gate would kick vddd_gated, and a phase that is high, 0.2 V above vddd.
XM137 pd_slow pdb vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; header on in about 5 ns at wake-up
XM138 pd_slow pdb vddd vddd sg13_lv_pmos w=0.5u l=0.13u  ; header off over about 10 ns
XM133 vddd_gated pd_slow vddd vddd sg13_lv_pmos w=800u l=0.13u  ; header, two 96 um edges at once
XM134 vssd_gated pdb vssd vssd sg13_lv_nmos w=120u l=0.13u  ; footer, two 20 um edges at once
XM135 vddd_gated_pre pd_slow vddd vddd sg13_lv_pmos w=60u l=0.13u  ; predriver header
XM136 vssd_gated_pre pdb vssd vssd sg13_lv_nmos w=40u l=0.13u  ; predriver footer
XC7 vddd_gated vssd cap_cmim w=20u l=20u  ; rail reservoir for the rising edges
XC8 vddd vssd_gated cap_cmim w=14u l=14u  ; rail reservoir for the falling edges
.ends phase_gen
