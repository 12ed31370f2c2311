* LOGIC
* Bridge thresholds sit at 0.5 V at every corner, and the delays are those of a small gate.
.model tobit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=50p fall_delay=50p)
* The logic's outputs appear 3 ns after its inputs, longer than any step, so an output never lands a
* rounding error after the step that produced it. The code is read 5 ns after clk_dig, so the delay
* costs nothing. The code stays on event nodes and is dumped with eprvcd, so no analog node follows
* the logic.
.model correct d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pearl_correct_cosim.vvp"] delay=3n
Ain [pd clk_dig f7 f6 f5 f4 f3 f2 f1 s3_6 s3_5 s3_4 s3_3 s3_2 s3_1 s2_6 s2_5 s2_4 s2_3 s2_2 s2_1 s1_6 s1_5 s1_4 s1_3 s1_2 s1_1]
+ [dpd dclk df7 df6 df5 df4 df3 df2 df1 ds3_6 ds3_5 ds3_4 ds3_3 ds3_2 ds3_1 ds2_6 ds2_5 ds2_4 ds2_3 ds2_2 ds2_1 ds1_6 ds1_5 ds1_4 ds1_3 ds1_2 ds1_1] tobit
Alogic [dpd dclk df7 df6 df5 df4 df3 df2 df1 ds3_6 ds3_5 ds3_4 ds3_3 ds3_2 ds3_1 ds2_6 ds2_5 ds2_4 ds2_3 ds2_2 ds2_1 ds1_6 ds1_5 ds1_4 ds1_3 ds1_2 ds1_1]
+ [dvalid dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] correct

* LOGIC INPUT PINS
* The synthesised pearl_correct loads clk_dig with 27 flip-flop clock pins of 2.8 fF each (the kit's
* Liberty), each decision with one or two gate inputs and pd with the reset inverter.
Xpin_clk clk_dig 0 cparasitic c=75f
Xpin_pd pd 0 cparasitic c=5f
Xpin_s1_1 s1_1 0 cparasitic c=4f
Xpin_s1_2 s1_2 0 cparasitic c=4f
Xpin_s1_3 s1_3 0 cparasitic c=4f
Xpin_s1_4 s1_4 0 cparasitic c=4f
Xpin_s1_5 s1_5 0 cparasitic c=4f
Xpin_s1_6 s1_6 0 cparasitic c=4f
Xpin_s2_1 s2_1 0 cparasitic c=4f
Xpin_s2_2 s2_2 0 cparasitic c=4f
Xpin_s2_3 s2_3 0 cparasitic c=4f
Xpin_s2_4 s2_4 0 cparasitic c=4f
Xpin_s2_5 s2_5 0 cparasitic c=4f
Xpin_s2_6 s2_6 0 cparasitic c=4f
Xpin_s3_1 s3_1 0 cparasitic c=4f
Xpin_s3_2 s3_2 0 cparasitic c=4f
Xpin_s3_3 s3_3 0 cparasitic c=4f
Xpin_s3_4 s3_4 0 cparasitic c=4f
Xpin_s3_5 s3_5 0 cparasitic c=4f
Xpin_s3_6 s3_6 0 cparasitic c=4f
Xpin_f1 f1 0 cparasitic c=4f
Xpin_f2 f2 0 cparasitic c=4f
Xpin_f3 f3 0 cparasitic c=4f
Xpin_f4 f4 0 cparasitic c=4f
Xpin_f5 f5 0 cparasitic c=4f
Xpin_f6 f6 0 cparasitic c=4f
Xpin_f7 f7 0 cparasitic c=4f
