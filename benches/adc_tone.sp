adc_tone: pearl_adc on transistors, 64 conversions of a coherent sine at -6 dBFS and 4.06 MHz, logic through d_cosim
.include $ROOT/circuit/pearl_adc.spice

.include $ROOT/benches/sources.inc

* INPUT
* 13 cycles in 64 conversions: 4.0625 MHz at 20 MS/s, 0.2506 V differential peak (-6 dBFS)
Vinp inp_src 0 sin(0.6 0.12529 4.0625meg 0 0 0)
Vinn inn_src 0 sin(0.6 0.12529 4.0625meg 0 0 180)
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
Vpd pd_src 0 0
Rpd pd_src pd 50

* CONVERTER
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
.tran 0.1n 3.605u 0 0.5n

.control
save v(vdda) v(vddd) v(clk_dig) i(vdda) i(vddd) i(vrefp) i(vrefn) i(vcm)
save v(xadc.lat1) v(xadc.lat2) v(xadc.phi1) v(xadc.phi2) v(xadc.phi1e) v(xadc.phi2e) v(xadc.holdp) v(xadc.holdn) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s1_6) v(s2_1) v(s2_2) v(s2_3) v(s2_4) v(s2_5) v(s2_6) v(s3_1) v(s3_2) v(s3_3) v(s3_4) v(s3_5) v(s3_6) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
run
rusage totiter traniter tranpoints accept rejected time
set wr_singlescale
set wr_vecnames
eprvcd dclk dvalid dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 > sine.vcd
let panalog = -v(vdda)*i(vdda)
let pdigital = -v(vddd)*i(vddd)
let preference = -(0.85*i(vrefp) + 0.35*i(vrefn) + 0.6*i(vcm))
let ptotal = panalog + pdigital + preference
wrdata power.txt ptotal panalog pdigital preference
wrdata trace.txt v(xadc.lat1) v(xadc.lat2) v(xadc.phi1) v(xadc.phi2) v(xadc.phi1e) v(xadc.phi2e) v(xadc.holdp) v(xadc.holdn) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s1_6) v(s2_1) v(s2_2) v(s2_3) v(s2_4) v(s2_5) v(s2_6) v(s3_1) v(s3_2) v(s3_3) v(s3_4) v(s3_5) v(s3_6) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
.endc
.end
