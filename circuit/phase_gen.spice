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
XM31 early1_delay1 early1 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM32 early1_delay1 early1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM33 early1_delay2 early1_delay1 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM34 early1_delay2 early1_delay1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM35 early1_delay3 early1_delay2 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM36 early1_delay3 early1_delay2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM37 early1_delay4 early1_delay3 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM38 early1_delay4 early1_delay3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM39 early1_delay5 early1_delay4 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM40 early1_delay5 early1_delay4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM41 early1_delay6 early1_delay5 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM42 early1_delay6 early1_delay5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM43 early1_delay7 early1_delay6 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM44 early1_delay7 early1_delay6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM45 early1_delay8 early1_delay7 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM46 early1_delay8 early1_delay7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM47 early1_delay9 early1_delay8 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM48 early1_delay9 early1_delay8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM49 early1_delayed early1_delay9 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM50 early1_delayed early1_delay9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM51 early1_b early1 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM52 early1_b early1 vddd vddd sg13_lv_pmos w=1u l=0.13u  ; logic size
XM53 late1_b early1 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM54 late1_b early1_delayed vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM55 late1_b_stack early1 vddd vddd sg13_lv_pmos w=2u l=0.13u  ; logic size
XM56 late1_b early1_delayed late1_b_stack vddd sg13_lv_pmos w=2u l=0.13u  ; logic size

* EARLY OFFSET 2
XM57 early2_delay1 early2 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM58 early2_delay1 early2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM59 early2_delay2 early2_delay1 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM60 early2_delay2 early2_delay1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM61 early2_delay3 early2_delay2 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM62 early2_delay3 early2_delay2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM63 early2_delay4 early2_delay3 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM64 early2_delay4 early2_delay3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM65 early2_delay5 early2_delay4 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM66 early2_delay5 early2_delay4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM67 early2_delay6 early2_delay5 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM68 early2_delay6 early2_delay5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM69 early2_delay7 early2_delay6 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM70 early2_delay7 early2_delay6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM71 early2_delay8 early2_delay7 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM72 early2_delay8 early2_delay7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM73 early2_delay9 early2_delay8 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM74 early2_delay9 early2_delay8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM75 early2_delayed early2_delay9 vssd vssd sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, delay stage
XM76 early2_delayed early2_delay9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u  ; minimum inverter, delay stage
XM77 early2_b early2 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM78 early2_b early2 vddd vddd sg13_lv_pmos w=1u l=0.13u  ; logic size
XM79 late2_b early2 vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM80 late2_b early2_delayed vssd vssd sg13_lv_nmos w=0.5u l=0.13u  ; logic size
XM81 late2_b_stack early2 vddd vddd sg13_lv_pmos w=2u l=0.13u  ; logic size
XM82 late2_b early2_delayed late2_b_stack vddd sg13_lv_pmos w=2u l=0.13u  ; logic size

* PHASE 1 DRIVERS
XM83 phi1e_a early1_b vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM84 phi1e_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM85 phi1e_a_stack early1_b vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM86 phi1e_a pd phi1e_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM87 phi1e_b phi1e_a vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; fanout four into the final stage
XM88 phi1e_b phi1e_a vddd vddd sg13_lv_pmos w=20u l=0.13u  ; fanout four into the final stage
XM89 phi1e phi1e_b vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM90 phi1e phi1e_b vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM91 phi1e_c phi1e_b vssd vssd sg13_lv_nmos w=5u l=0.13u  ; fanout four into the final stage
XM92 phi1e_c phi1e_b vddd_gated_pre vddd sg13_lv_pmos w=10u l=0.13u  ; fanout four into the final stage
XM93 phi1eb phi1e_c vssd_gated vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns
XM94 phi1eb phi1e_c vddd vddd sg13_lv_pmos w=56u l=0.13u  ; 0.5 pF in under 0.2 ns
XM95 phi1_a late1_b vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM96 phi1_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM97 phi1_a_stack late1_b vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM98 phi1_a pd phi1_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM99 phi1_b phi1_a vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; fanout four into the final stage
XM100 phi1_b phi1_a vddd vddd sg13_lv_pmos w=20u l=0.13u  ; fanout four into the final stage
XM101 phi1 phi1_b vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM102 phi1 phi1_b vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM103 phi1_c phi1_b vssd vssd sg13_lv_nmos w=5u l=0.13u  ; fanout four into the final stage
XM104 phi1_c phi1_b vddd_gated_pre vddd sg13_lv_pmos w=10u l=0.13u  ; fanout four into the final stage
XM105 phi1b phi1_c vssd_gated vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns
XM106 phi1b phi1_c vddd vddd sg13_lv_pmos w=56u l=0.13u  ; 0.5 pF in under 0.2 ns

* COMPARATOR CLOCK 1
XM107 lat1_a early1 vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM108 lat1_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM109 lat1_a_stack early1 vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM110 lat1_a pd lat1_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM111 lat1_pad1 lat1_a vssd vssd sg13_lv_nmos w=1u l=0.13u  ; delay pad
XM112 lat1_pad1 lat1_a vddd vddd sg13_lv_pmos w=2u l=0.13u  ; delay pad
XM113 lat1_pad2 lat1_pad1 vssd vssd sg13_lv_nmos w=1u l=0.13u  ; delay pad
XM114 lat1_pad2 lat1_pad1 vddd vddd sg13_lv_pmos w=2u l=0.13u  ; delay pad
XM115 lat1_b lat1_pad2 vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; fanout four into the final stage
XM116 lat1_b lat1_pad2 vddd vddd sg13_lv_pmos w=20u l=0.13u  ; fanout four into the final stage
XM117 lat1 lat1_b vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM118 lat1 lat1_b vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header

* PHASE 2 DRIVERS
XM119 phi2e_a early2_b vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM120 phi2e_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM121 phi2e_a_stack early2_b vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM122 phi2e_a pd phi2e_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM123 phi2e_b phi2e_a vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; fanout four into the final stage
XM124 phi2e_b phi2e_a vddd vddd sg13_lv_pmos w=20u l=0.13u  ; fanout four into the final stage
XM125 phi2e phi2e_b vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM126 phi2e phi2e_b vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM127 phi2e_c phi2e_b vssd vssd sg13_lv_nmos w=5u l=0.13u  ; fanout four into the final stage
XM128 phi2e_c phi2e_b vddd_gated_pre vddd sg13_lv_pmos w=10u l=0.13u  ; fanout four into the final stage
XM129 phi2eb phi2e_c vssd_gated vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns
XM130 phi2eb phi2e_c vddd vddd sg13_lv_pmos w=56u l=0.13u  ; 0.5 pF in under 0.2 ns
XM131 phi2_a late2_b vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM132 phi2_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM133 phi2_a_stack late2_b vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM134 phi2_a pd phi2_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM135 phi2_b phi2_a vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; fanout four into the final stage
XM136 phi2_b phi2_a vddd vddd sg13_lv_pmos w=20u l=0.13u  ; fanout four into the final stage
XM137 phi2 phi2_b vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM138 phi2 phi2_b vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM139 phi2_c phi2_b vssd vssd sg13_lv_nmos w=5u l=0.13u  ; fanout four into the final stage
XM140 phi2_c phi2_b vddd_gated_pre vddd sg13_lv_pmos w=10u l=0.13u  ; fanout four into the final stage
XM141 phi2b phi2_c vssd_gated vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns
XM142 phi2b phi2_c vddd vddd sg13_lv_pmos w=56u l=0.13u  ; 0.5 pF in under 0.2 ns

* COMPARATOR CLOCK 2
XM143 lat2_a early2 vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM144 lat2_a pd vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; predriver
XM145 lat2_a_stack early2 vddd vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM146 lat2_a pd lat2_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; predriver
XM147 lat2_pad1 lat2_a vssd vssd sg13_lv_nmos w=1u l=0.13u  ; delay pad
XM148 lat2_pad1 lat2_a vddd vddd sg13_lv_pmos w=2u l=0.13u  ; delay pad
XM149 lat2_pad2 lat2_pad1 vssd vssd sg13_lv_nmos w=1u l=0.13u  ; delay pad
XM150 lat2_pad2 lat2_pad1 vddd vddd sg13_lv_pmos w=2u l=0.13u  ; delay pad
XM151 lat2_b lat2_pad2 vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; fanout four into the final stage
XM152 lat2_b lat2_pad2 vddd vddd sg13_lv_pmos w=20u l=0.13u  ; fanout four into the final stage
XM153 lat2 lat2_b vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM154 lat2 lat2_b vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header

* LOGIC CLOCK
XM155 clock_ramp_drive phi2_a vssd vssd sg13_lv_nmos w=1u l=0.13u  ; small against the resistor
XM156 clock_ramp_drive phi2_a vddd vddd sg13_lv_pmos w=2u l=0.13u  ; small against the resistor
XR3 clock_ramp_drive clock_ramp vssd rppd w=0.5u l=38u  ; 76 squares, about 20 kohm
XC3 clock_ramp vssd cap_cmim w=9u l=9u  ; about 125 fF, RC sets the 2.5 ns lag
XM157 clk_dig_a clock_ramp vssd vssd sg13_lv_nmos w=2u l=0.13u  ; wide n, threshold near midrail
XM158 clk_dig_a pd vssd vssd sg13_lv_nmos w=2u l=0.13u  ; wide n, threshold near midrail
XM159 clk_dig_a_stack clock_ramp vddd vddd sg13_lv_pmos w=6u l=0.13u  ; wide n, threshold near midrail
XM160 clk_dig_a pd clk_dig_a_stack vddd sg13_lv_pmos w=6u l=0.13u  ; wide n, threshold near midrail
XM161 clk_dig_b clk_dig_a vssd_gated_pre vssd sg13_lv_nmos w=10u l=0.13u  ; fanout four into the final stage
XM162 clk_dig_b clk_dig_a vddd vddd sg13_lv_pmos w=20u l=0.13u  ; fanout four into the final stage
XM163 clk_dig clk_dig_b vssd vssd sg13_lv_nmos w=20u l=0.13u  ; 0.5 pF in under 0.2 ns through the header
XM164 clk_dig clk_dig_b vddd_gated vddd sg13_lv_pmos w=96u l=0.13u  ; 0.5 pF in under 0.2 ns through the header

* DRIVER HEADER AND FOOTER
* Every driver stage sits on a gated rail on the side whose device is off
* in pd, so its leakage is stacked behind the header or footer while the
* conducting side still holds the output at its safe level.
XM165 vddd_gated pd vddd vddd sg13_lv_pmos w=800u l=0.13u  ; header, two 96 um edges at once
XM166 vssd_gated pdb vssd vssd sg13_lv_nmos w=120u l=0.13u  ; footer, two 20 um edges at once
XM167 vddd_gated_pre pd vddd vddd sg13_lv_pmos w=60u l=0.13u  ; predriver header
XM168 vssd_gated_pre pdb vssd vssd sg13_lv_nmos w=40u l=0.13u  ; predriver footer
XC4 vddd_gated vssd cap_cmim w=20u l=20u  ; rail reservoir for the rising edges
XC5 vddd vssd_gated cap_cmim w=14u l=14u  ; rail reservoir for the falling edges
.ends phase_gen
