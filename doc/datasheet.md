# pearl_adc datasheet

pearl_adc is a 9-bit, 20 MS/s pipelined ADC hard macro on IHP SG13G2 for the IF path of a
software-defined radio receiver. It converts a 1.0 Vpp differential input from one 1.2 V supply. The
front end has no sample-and-hold amplifier. MDAC1 and sub-ADC1 sample the input through matched
gate-bootstrapped switches, and three 2.5-bit MDACs feed a 3-bit flash. Every amplifier is a two-stage
folded-cascode design with switched-capacitor CMFB, and all 25 comparators are one StrongARM cell. The
correction logic (pearl_correct) aligns the stage decisions and adds them with one bit of redundancy a
stage, so comparator offsets up to the redundancy need no trim. A power-down pin cuts the macro to
leakage, and a data-valid flag rises 20 clock cycles after wake-up.

Figures below say where they come from: the schematic (transistor netlists with junction areas and
estimated wire loads, simulated in ngspice), the extracted layout of MDAC1, or the real-number model.
Unless a figure names another run, it comes from the sign-off run of CI at the end of this work.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog 1.2 V |
| vddd, vssd | supply | digital 1.2 V, the same voltage as vdda |
| vinp, vinn | input | 1.0 Vpp differential around vcm |
| vrefp, vrefn | input | 0.85 V and 0.35 V, decoupled on chip by 10 pF each |
| vcm | input | 0.6 V, decoupled on chip by 2.4 pF |
| clk | input | 20 MHz, 50 % duty, CMOS levels |
| pd | input | power-down, active high, asynchronous |
| code[8:0] | output | corrected offset-binary code |
| valid | output | low in power-down and for 20 clk_dig cycles after pd falls |

## Pin timing

The input is sampled at the falling edge of clk (the early phase phi1e falls about 0.5 ns after it).
code and valid change after the rising edge of the internal logic clock clk_dig, which follows the
falling clk edge by 4.9 ns at tt, 7.5 ns at ss_cold and 3.7 ns at ff_hot. The code of a sample appears
at the third clk_dig edge after it, two clock periods and about 5 ns after the sampling edge (adc_sine,
tt, schematic: the 64 codes fit a sine sampled 105 ns before their update with 0.94 LSB rms).

| Item | Value |
|---|---|
| Sampling instant | falling edge of clk |
| Latency, sampling edge to code | 2 clock periods plus the clk_dig delay |
| clk_dig delay after the falling clk edge | 3.7 to 7.5 ns (ff_hot to ss_cold) |
| pd to code and valid at 0 | asynchronous reset of pearl_correct |
| valid after pd falls | high from the 21st clk_dig edge |

pd resets pearl_correct, so it must be held high for at least one clock period after the supplies are
up before code or valid is used.

## Operating conditions

| Condition | Range |
|---|---|
| Supply (vdda, vddd) | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Clock | 20 MHz, 50 % duty |
| Input | 1.0 Vpp differential, full scale +-0.5 V |
| Input common mode | vcm +-9 mV, because sub-ADC1 compares the held input against ladder taps centred on vcm |
| Source impedance | 50 ohm a side (benches) |
| References | 0.85 and 0.35 V through 20 ohm and 1 nH a pin, with about 1 pF of pin capacitance (benches) |

The three sign-off corners are tt (1.2 V, 27 C), ss_cold (ss devices, worst-case passives, 1.08 V,
-20 C) and ff_hot (ff devices, best-case passives, 1.32 V, 85 C).
