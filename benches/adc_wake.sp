adc_wake: pearl_adc on transistors, wake-up from power-down with a DC input at 0.8 of full scale
.include $ROOT/circuit/pearl_adc.spice

.include $ROOT/benches/sources.inc

* INPUT
* 0.4 V differential, 0.8 of the 0.5 V full scale
Vinp inp_src 0 0.8
Vinn inn_src 0 0.4
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* CLOCK AND POWER-DOWN
Vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
Rpd pd_src pd 50

* CONVERTER WAKING UP
Xadc vinp vinn vrefp vrefn vcm clk pd clk_dig
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 f1 f2 f3 f4 f5 f6 f7
+ vdda 0 vddd 0 pearl_adc

.include $ROOT/benches/logic_cosim.inc

* SETTLED REFERENCE
* A second converter with its own sources converts the same input with pd low from the start. Its
* steady-state code is taken from its decisions, which for a DC input need no alignment, because a
* second Icarus instance or a second run after reset cannot be held in one ngspice process.
Vrefp_ref refp_src_ref 0 0.85
Rrefp_ref refp_src_ref refp_l_ref 20
Lrefp_ref refp_l_ref vrefp_ref 1n
Vrefn_ref refn_src_ref 0 0.35
Rrefn_ref refn_src_ref refn_l_ref 20
Lrefn_ref refn_l_ref vrefn_ref 1n
Vcm_ref cm_src_ref 0 0.6
Rcm_ref cm_src_ref vcm_ref 20
Vinp_ref inp_src_ref 0 0.8
Vinn_ref inn_src_ref 0 0.4
Rinp_ref inp_src_ref vinp_ref 50
Rinn_ref inn_src_ref vinn_ref 50
Vclk_ref clk_src_ref 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
Rclk_ref clk_src_ref clk_ref 50
Vpd_ref pd_src_ref 0 0
Rpd_ref pd_src_ref pd_ref 50
Xref vinp_ref vinn_ref vrefp_ref vrefn_ref vcm_ref clk_ref pd_ref clk_dig_ref
+ r1_1 r1_2 r1_3 r1_4 r1_5 r1_6 r2_1 r2_2 r2_3 r2_4 r2_5 r2_6
+ r3_1 r3_2 r3_3 r3_4 r3_5 r3_6 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ vdda 0 vddd 0 pearl_adc

* A 1 Tohm shunt on every node gives the floating plates and latches an operating point. The step
* limit stays at 0.1 ns, well under the logic's output delay (logic_cosim.inc). With a 2 ns limit a run
* sometimes stopped at a clock edge with "Timestep too small", see the design notes.
.options method=trap reltol=1e-3 xtrtol=7 rshunt=1e12
.tran 0.1n 1.805u

.control
save v(clk_dig) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(clk_dig_ref) v(r1_1) v(r1_2) v(r1_3) v(r1_4) v(r1_5) v(r1_6) v(r2_1) v(r2_2) v(r2_3) v(r2_4) v(r2_5) v(r2_6) v(r3_1) v(r3_2) v(r3_3) v(r3_4) v(r3_5) v(r3_6) v(rf1) v(rf2) v(rf3) v(rf4) v(rf5) v(rf6) v(rf7)
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(clk_dig) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8)
wrdata settled.txt v(clk_dig_ref) v(r1_1) v(r1_2) v(r1_3) v(r1_4) v(r1_5) v(r1_6) v(r2_1) v(r2_2) v(r2_3) v(r2_4) v(r2_5) v(r2_6) v(r3_1) v(r3_2) v(r3_3) v(r3_4) v(r3_5) v(r3_6) v(rf1) v(rf2) v(rf3) v(rf4) v(rf5) v(rf6) v(rf7)
.endc
.end
