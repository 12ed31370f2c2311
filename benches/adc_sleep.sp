adc_sleep: pearl_adc on transistors in power-down with the clock running, logic as synthesised kit cells
.include $ROOT/circuit/pearl_adc.spice
.include $ROOT/build/logic/pearl_correct_gates.spice

.include $ROOT/benches/sources.inc

* INPUT
Vinp inp_src 0 0.6
Vinn inn_src 0 0.6
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* CLOCK AND POWER-DOWN
Vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
Rclk clk_src clk 50
Vpd pd_src 0 {vdd}
Rpd pd_src pd 50

* CONVERTER
Xadc vinp vinn vrefp vrefn vcm clk pd clk_dig
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 f1 f2 f3 f4 f5 f6 f7
+ vdda 0 vddd 0 pearl_adc

* LOGIC
Xlogic clk_dig pd s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 f1 f2 f3 f4 f5 f6 f7
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 valid vddd 0 pearl_correct_gates
Cload0 code0 0 10f
Cload1 code1 0 10f
Cload2 code2 0 10f
Cload3 code3 0 10f
Cload4 code4 0 10f
Cload5 code5 0 10f
Cload6 code6 0 10f
Cload7 code7 0 10f
Cload8 code8 0 10f
Cloadv valid 0 10f

.options method=trap reltol=1e-3 rshunt=1e12

.control
save v(vdda) v(vddd) i(vdda) i(vddd)
tran 2n 2.005u
set wr_singlescale
set wr_vecnames
let itotal = -(i(vdda) + i(vddd))
wrdata sleep.txt itotal
show all : w l m vds vgs vth ctype > devices.txt
.endc
.end
