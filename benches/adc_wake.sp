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

* STEP CONTROL
* The phase generator's edges come 1.8 to 3.8 ns after each clock edge, by which time the step has
* grown back to about 0.2 ns, and a whole edge inside one step left Newton failing at every step size
* ("Timestep too small"). The corners of this unloaded source are breakpoints every 0.3 ns over that
* window, which keep the steps there short.
Vbrk brk 0 pwl(0 0 1.6n 0 1.9n 1 2.2n 0 2.5n 1 2.8n 0 3.1n 1 3.4n 0 3.7n 1 4.0n 0 4.3n 1 4.6n 0 25n 0) r=0 td=5n
Rbrk brk 0 1k
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
Rpd pd_src pd 50

* CONVERTER WAKING UP
Xadc vinp vinn vrefp vrefn vcm clk pd clk_dig
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 f1 f2 f3 f4 f5 f6 f7
+ vdda 0 vddd 0 pearl_adc

.include $ROOT/benches/logic_cosim.inc

* A 1 Tohm shunt on every node gives the floating plates and latches an operating point. A 2 ns step
* limit stopped runs with "Timestep too small". The 0.5 ns limit costs a tenth more CPU than 2 ns and
* less than half of 0.1 ns, and stays well under the logic's output delay (logic_cosim.inc).
* The comparators' output latches are bistable at DC, so each analog pass of the operating point can
* settle them differently and the analog/event alternation never ends. noopalter takes one pass, and
* the first latch edge sets every decision anyway.
.options method=trap reltol=1e-3 xtrtol=7 rshunt=1e12 noopalter
* The last eight codes, 0.8 to 1.2 us after release, stand for the steady state.
.tran 0.1n 1.405u 0 0.5n

.control
save v(clk_dig)
run
rusage totiter traniter tranpoints accept rejected time
set wr_singlescale
set wr_vecnames
eprvcd dclk dvalid dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 > wake.vcd
.endc
.end
