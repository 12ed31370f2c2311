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
The tables of rows and of the redundancy budget were written by `python3 -m pearl.datasheet` from the
sign-off run of `.ci/run` on commit 96e37d7, in a clean clone with an empty HOME, and the figures in the
text that name no other run come from the same run. Every bench that holds MDAC1 ran its extracted
netlist (capacitance only) with the other blocks as schematics. The view column gives signoff's own
label, which reads schematic wherever any block of the bench is a schematic. The curves were drawn from
an earlier CI run on the schematic MDAC1 and were not drawn again, and each caption says so.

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
falling clk edge by 5.0 ns at tt, 7.6 ns at ss_cold and 3.7 ns at ff_hot (adc_sine, schematic). The code of a sample appears
at the third clk_dig edge after it, two clock periods and about 5 ns after the sampling edge (adc_sine,
tt, schematic: the 64 codes fit a sine sampled 105 ns before their update with 0.65 LSB rms).

| Item | Value |
|---|---|
| Sampling instant | falling edge of clk |
| Latency, sampling edge to code | 2 clock periods plus the clk_dig delay |
| clk_dig delay after the falling clk edge | 3.7 to 7.6 ns (ff_hot to ss_cold) |
| pd to code and valid at 0 | asynchronous reset of pearl_correct |
| valid after pd falls | high from the 21st clk_dig edge |

pd resets pearl_correct, so it must be held high for at least one clock period after the supplies are
up before code or valid is used.

## Connecting the macro

### Capturing code and valid

code and valid leave flip-flops of pearl_correct clocked by clk_dig, so they change only after a rising
clk_dig edge and then hold for one clock period. The flow times them against 10 fF of load on each output
and requires them to settle at least 10 ns before the next clk_dig edge (`flow/constraint.sdc`), and it
closes with the slacks given under Correction logic. Register both on the rising edge of clk, which
comes 25 ns after the falling edge, so 17.4 to 21.3 ns after the clk_dig edge that changed them and
about 30 ns before the next one. A larger load than 10 fF a pin needs a buffer inside the integrating
block, because the outputs were not timed for it.

| Item | Value |
|---|---|
| Output load the flow assumes | 10 fF a pin |
| Outputs change | after each rising clk_dig edge, 3.7 to 7.6 ns after the falling clk edge |
| Outputs settled | at least 10 ns before the next clk_dig edge (flow constraint, met at the slow and fast corners) |
| Recommended capture | rising edge of clk |

### Driving the input

Each input pin connects, while phi1 is high, to the hold capacitor of sub-ADC1 (1 pF) and to MDAC1's
sampling array (608 fF at tt and 668 fF at ss_cold by the model bench's block runs, drawn wiring not
counted), so at least 1.6 pF a side must be charged in the 24 ns tracking window. The switches open at the falling clk edge and return a charge kick to the pin. Every
transistor figure in this datasheet was taken with 50 ohm in series with each pin from an ideal source.
A driver must settle the pin to 0.1 LSB (0.2 mV) within the tracking window with that load, and hold the
input common mode within 9 mV of vcm.

### References and common mode

vrefp, vrefn and vcm are decoupled on chip (10 pF each for vrefp and vrefn, 2.4 pF for vcm). The benches
feed them through 20 ohm, 1 nH and 1 pF of pin each. The DAC switches draw their charge from the on-chip
capacitors at each amplification phase, and the average power from the three sources is in the Power
table. The ladder of 16 resistors of about 1.1 kohm between vrefp and vrefn draws a steady 28 uA at tt.

### Area

| Part | Size |
|---|---|
| MDAC1, drawn | 763.7 by 240.6 um (183,730 um^2, `signoff/mdac1.toml`) |
| pearl_correct, routed by the stock flow | in the flow's report of the sign-off run |
| Rest of the macro | not drawn: the figures of this datasheet take the other blocks as schematics with estimated wire loads |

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

## Performance

The table lists every row of the specification and of the project's own design rows at each corner,
with the source of its figure and signoff's verdict. Rows of the locked specification come first;
the rows from sleep_leakage_estimate on are the project's own, from the design review. A row marked
missed or "no figure" is not met and stands in `signoff/pending` with its reason.

<!-- rows of pearl_adc: written by `python3 -m pearl.datasheet` from its sign-off run; edit the generator, not this table -->

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| sndr_tt | >= 52 dB | 54.12 |  |  | schematic | met |
| sndr_corners | >= 51 dB | 54.12 | 53.25 | 55.04 | schematic | met |
| sndr_mismatch | >= 51 dB | 54.29 (sample 1), 52.86 (sample 2), 54.3 (sample 3) |  |  | schematic | met |
| power | <= 8 mW | 1.596 |  |  | schematic | met |
| sleep_current | <= 5 uA |  |  | 3.474 | schematic | met |
| wake | <= 1000 ns | 235.1 | 337.8 | 133.8 | schematic | met |
| wake_fast | <= 300 ns | 235.1 | **337.8** | 133.8 | schematic | missed (stretch) |
| mdac1_settling | <= 2 mV | 0.1363 | 0.8112 | 0.02435 | schematic | met |
| mdac1_pm_diff | >= 60 deg | 65.35 | 62.13 | 65.48 | schematic | met |
| mdac1_pm_cm | >= 60 deg | 72.49 | 70.2 | 71.91 | schematic | met |
| mdac2_pm_diff | >= 60 deg | 68.3 | 65.67 | 68.59 | schematic | met |
| mdac2_pm_cm | >= 60 deg | 78.17 | 77.41 | 78.22 | schematic | met |
| mdac3_pm_diff | >= 60 deg | 70.09 | 66.39 | 70.1 | schematic | met |
| mdac3_pm_cm | >= 60 deg | 78.13 | 77.15 | 78.31 | schematic | met |
| bias_startup | <= 300 ns | 36.14 | 27.01 | 23.12 | schematic | met |
| model_sndr | >= 51 dB | 53.83 | 53.24 | 53.52 | model (schematic block runs) | met |
| model_sfdr | >= 65 dB | 76.13 | 68.92 | 77.39 | model (schematic block runs) | met (stretch) |
| model_quiet_tt | >= 51 dB | 55.28 |  |  | model (schematic block runs) | met |
| logic_bench | <= 0 | 0 |  |  | RTL and kit gates | met |
| logic_reset | <= 0 | 0 |  |  | RTL and kit gates | met |
| flow_setup_slow | >= 0 ns | 0.169 |  |  | routed logic | met |
| flow_hold_slow | >= 0 ns | 0.38 |  |  | routed logic | met |
| flow_setup_fast | >= 0 ns | 0.865 |  |  | routed logic | met |
| flow_hold_fast | >= 0 ns | 0.127 |  |  | routed logic | met |
| flow_derate | >= 5 % | 5 |  |  | routed logic | met |
| flow_routing | <= 0 | 0 |  |  | routed logic | met |
| sleep_leakage_estimate | <= 5 uA |  |  | 4.08 | schematic | met |
| bootstrap_vgs | <= 1.32 V | 1.226 | 1.247 | **1.345** | schematic | **missed** |
| bootstrap_vgd | <= 1.32 V | 1.236 | 1.249 | **1.344** | schematic | **missed** |
| hold_off_before_latch | >= 0 ns | 0.4106 | 0.6955 | 0.2745 | schematic | met |
| tracking_match | <= 10 % | 1.831 | 7.908 | 1.413 | schematic | met |
| tracking_mdac1 | <= 0.5 ns | 0.09553 | 0.1568 | 0.07535 | schematic | met |
| tracking_hold | <= 0.5 ns | 0.09378 | 0.1444 | 0.07636 | schematic | met |
| comparator_offset_sigma | <= 8 mV | **10.5** (sigma of 30 samples) |  |  | schematic | **missed** |
| comparator_decide | <= 1 ns | 0.6718 | **1.091** | 0.5103 | schematic | **missed** |
| comparator_freeze | <= 0 |  | 0 |  | schematic | met |
| comparator_freeze_window | <= 10 uV |  | 4.883 |  | schematic | met |
| sub1_threshold | -16 to 16 mV | -0.7633 | 2.236 | -0.5516 | schematic | met |
| sub1_kick | -10 to 10 mV | **-39.32** | **-13.33** | **-20.46** | schematic | **missed** |
| sub1_cm | -6 to 6 mV | **41.18** | **13.3** | **31.85** | schematic | **missed** |
| sub2_threshold | -16 to 16 mV | -3.723 | 1.888 | -3.116 | schematic | met |
| sub2_kick | -10 to 10 mV | -6.46 | **-10.33** | 9.958 | schematic | **missed** |
| sub2_cm | -6 to 6 mV | 5.365 | **9.953** | -1.141 | schematic | **missed** |
| sub2_mode | -3 to 3 mV | **-4.185** | **-6.158** | 1.438 | schematic | **missed** |
| sub2_aperture | -5 to 5 mV | -0.108 | 0.4185 | -0.0235 | schematic | met |
| sub3_threshold | -16 to 16 mV | **-19.57** | **-31.74** | 10.4 | schematic | **missed** |
| sub3_kick | -10 to 10 mV | **-13.74** | **14.14** | **23.04** | schematic | **missed** |
| sub3_cm | -6 to 6 mV | -3.205 | **-48.14** | -0.7063 | schematic | **missed** |
| sub3_mode | -3 to 3 mV | 2.699 | **29.15** | 0.9842 | schematic | **missed** |
| sub3_aperture | -5 to 5 mV | **16.15** | **8.948** | **26.33** | schematic | **missed** |
| flash_threshold | -16 to 16 mV | -11.24 | **-45.69** | **26.58** | schematic | **missed** |
| flash_kick | -10 to 10 mV | **-25.68** | **-36.27** | **23.94** | schematic | **missed** |
| flash_cm | -6 to 6 mV | **20.13** | **-7.207** | **10.64** | schematic | **missed** |
| flash_mode | -3 to 3 mV | **-13.59** | **6.068** | **-12.14** | schematic | **missed** |
| flash_aperture | -5 to 5 mV | -0.5457 | 0.7338 | -0.08719 | schematic | met |
| sub1_aperture | -10 to 10 mV | 3.95 | 7.216 | 3.496 | schematic | met |
| sub1_band_low | -16 to 16 mV | 9.767 | **17.87** | 4.8 | schematic | **missed** |
| sub1_band_high | -16 to 16 mV | -13.2 | -12.05 | -9.481 | schematic | met |
| residue_held_at_latch | >= 0.2 ns | 1.256 | 1.901 | 0.9217 | schematic | met |

<!-- end of rows of pearl_adc -->

The drawn MDAC1 is signed off in its own configuration (DRC, LVS, extraction, and its settling on the
extracted netlist):

<!-- rows of mdac1: written by `python3 -m pearl.datasheet` from its sign-off run; edit the generator, not this table -->

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| mdac1_drawn_settling | <= 2 mV | 0.06868 | 0.193 | 0.03962 | extracted layout | met |

<!-- end of rows of mdac1 -->

## Redundancy budget

Each MDAC has +-62.5 mV of redundancy at its sub-ADC. The table gives, for each sub-ADC at each corner,
its worst threshold error (offset of the cell, kickback and common-mode term, as measured in the
converter's drive), plus its aperture, plus three sigma of the comparator offset, against 50 mV. The
offset sigma is sampled at tt only and stands at every corner.

<!-- rows of budget: written by `python3 -m pearl.datasheet` from its sign-off run; edit the generator, not this table -->

| Sub-ADC | tt | ss_cold | ff_hot |
|---|---|---|---|
| sub-ADC1 | 36.2 mV | 41.0 mV | 35.6 mV |
| sub-ADC2 | 35.3 mV | 33.8 mV | 34.6 mV |
| sub-ADC3 | **67.2 mV** | **72.2 mV** | **68.2 mV** |
| flash | 43.3 mV | **77.9 mV** | **58.2 mV** |

<!-- end of rows of budget -->

## Power

Power is the sum over vdda, vddd, vrefp, vrefn and vcm, averaged over the 64 conversions of adc_sine
(extracted MDAC1, CI run on 96e37d7). The references count at the source voltage.

| Supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdda (amplifiers, bias, switches, comparator input stages) | 1.276 mW | 0.747 mW | 2.036 mW |
| vddd (phase generator, comparator latches) | 0.304 mW | 0.212 mW | 0.441 mW |
| vrefp, vrefn, vcm (ladder and reference charge) | 0.017 mW | 0.015 mW | 0.018 mW |
| total | 1.596 mW | 0.974 mW | 2.495 mW |

The three amplifiers take 0.74, 0.29 and 0.22 mW at tt by the sizing tool's sum of branch currents,
most of the vdda share. The logic runs in the bench through d_cosim, so its switching power is not in
these figures. The limit is 8 mW at tt.

## Power-down and wake-up

While pd is high every bias current is cut, the clock stops at the first gate of the phase generator's
receiver, and pearl_correct holds code and valid at 0. The common-mode loops keep
their capacitors at their working charge, so they need no start-up after release. With the clock
running, the macro draws 3.47 uA at ff_hot (adc_sleep, with pearl_correct as the kit's standard cells),
against 5 uA, and the sizing tool's estimate from its off-current table is 4.08 uA.

After pd falls, the bias block starts within 36.1 ns at every corner (bias_start, amplifiers as loads),
and with a DC input at 0.8 of full scale the code is within 4 LSB of its steady value 235 ns (tt),
338 ns (ss_cold) and 134 ns (ff_hot) after release (adc_wake, extracted MDAC1). The 300 ns stretch
target is missed at ss_cold. In the model bench's block run at ss_cold, MDAC1's outputs sat near the
rail in the third and fourth periods after release before its common-mode loop took hold. valid rises at the 21st clk_dig edge, about 1 us after
release, after the code has settled.

![Code after wake-up at tt](wake_codes_tt.png)

*Drawn by `make plots` (`pearl/plots.py`) from the CI run that commit 9f22090 recorded, with MDAC1 as schematic; not drawn again since.*

## Dynamic performance

The transistor-level figure is a 64-conversion record of a -1 dBFS, 9.0625 MHz sine at each corner
(adc_sine, extracted MDAC1, correction logic through d_cosim). ngspice devices are silent in transient,
so these records hold no thermal noise.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR, transistors | 54.12 dB | 53.25 dB | 55.04 dB |
| SFDR, transistors | 61.93 dB | 62.13 dB | 64.06 dB |
| SNDR, mismatch samples 1 to 3 at tt | 54.29, 52.86, 54.30 dB | | |

![Spectrum of the transistor run at tt](spectrum_transistor_tt.png)

*Drawn by `make plots` (`pearl/plots.py`) from the CI run that commit 9f22090 recorded, with MDAC1 as schematic; not drawn again since.*

The model runs 4096 conversions near 9 MHz at -1 dBFS with its noise on, using parameters that the
`model` bench takes from block simulations at the same corner. Its noise is an estimate: kT/C of each
stage's sampling capacitors from the schematic's unit and half capacitors (not yet the extracted
MDAC1's) plus the .noise output of each amplification-phase network, integrated from 10 kHz to
10 GHz and referred to the stage input by its gain. The comparators' own noise is not in it. Its block
runs are clocked by the phase generator and hold the extracted MDAC1.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR, model with noise (estimate) | 53.83 dB | 53.24 dB | 53.53 dB |
| SFDR, model with noise | 76.13 dB | 68.92 dB | 77.39 dB |
| SNDR, model without noise, the 64 conversions of adc_sine | 55.28 dB | 53.62 dB | 55.02 dB |

The model has no tracking bandwidth and no timing difference between the sub-ADC1 hold and MDAC1, so
its SNDR does not fall with input frequency except through the settling terms, and its 1.16 dB
agreement with the transistors at tt is no proof that the timing terms are right.

`make agreement` compares the model, noise off, with the transistors at tt code by code. The figures
below were taken with `python3 -m pearl.agreement` on the adc_sine record and the model parameters of
the CI run on 96e37d7, and on an `adc_tone` run (`signoff sim benches/design.toml adc_tone --corner tt`,
extracted MDAC1) of the same circuit. The aims are 1 dB and 0.5 LSB rms.

| Tone | Transistors | Model | Code by code, rms | Codes more than 1 LSB apart |
|---|---|---|---|---|
| 9.0625 MHz at -1 dBFS (adc_sine) | 54.12 dB | 55.28 dB (+1.16 dB, **missed**) | **0.87 LSB** (missed) | 2 of 64 |
| 4.0625 MHz at -6 dBFS (adc_tone) | 50.32 dB | 49.71 dB (-0.61 dB) | 0.41 LSB | 0 of 64 |

![Model spectra at the three corners](spectrum_model.png)

*Drawn by `make plots` (`pearl/plots.py`) from the CI run that commit 9f22090 recorded, with MDAC1 as schematic; not drawn again since.*

`make spectra` sweeps the model at tt: SNDR and SFDR against input frequency up to 10 MHz at -1 dBFS,
and against amplitude from -60 to 0 dBFS at 9 MHz.

![SNDR and SFDR of the model against frequency and amplitude](model_spectra.png)

*Drawn by `make spectra` (`pearl/model_spectra.py`) with the tt parameters of the CI run that commit 9f22090 recorded; not drawn again since. The curve against frequency is flat by construction, because the model has no tracking bandwidth.*

## Linearity

`make linearity` takes a code-density histogram of a 1 MHz sine slightly beyond full scale over 2^20
conversions of the model at each corner, with its noise on (an estimate), using the parameter files of
the model bench in the CI run. It took about 5 CPU minutes.

| Corner | Worst DNL | Worst INL | Missing codes |
|---|---|---|---|
| tt | -0.27 LSB | +0.40 LSB | 0 |
| ss_cold | -0.25 LSB | +0.53 LSB | 0 |
| ff_hot | -0.17 LSB | +0.26 LSB | 0 |

![DNL and INL of the model](model_linearity.png)

*Drawn by `make linearity` (`pearl/model_linearity.py`) with the parameters of the CI run that commit 9f22090 recorded; not drawn again since.*

## Correction logic

pearl_correct counts the ones of each thermometer word, delays stage 1 by two clk_dig edges and stages
2 and 3 by one, and adds 64 L1 + 16 L2 + 4 L3 + F, which spans 0 to 511 with no clamp. A self-checking
testbench around the model and a reset test in Icarus (RTL and the kit's gates) pass with no failure
and no unknown output. The stock OpenROAD flow for ihp-sg13g2 places and routes it at 20 MHz with the
slow and fast Liberty corners and a 5 % derate:

| Figure | Value |
|---|---|
| setup slack, slow / fast | 0.169 / 0.865 ns |
| hold slack, slow / fast | 0.380 / 0.127 ns |
| route violations | 0 |

![Routed pearl_correct](pearl_correct_layout.png)

*Drawn by `make flow-png` (`flow/layout_png.py`) from the routed GDS of `make flow` at commit 82b8d43.*

## Layout

MDAC1 is drawn (amplifier, bootstrapped switches and a common-centroid capacitor array with a ring of
dummies), 763.7 by 240.6 um, passes the kit's DRC and LVS, and settles within 0.19 mV at 20 ns on its
extracted netlist at every corner (mdac1_step, `signoff/mdac1.toml`, CI run on 96e37d7). The rest of the
macro is simulated from its schematic with estimated wire loads.

![MDAC1 layout](mdac1_layout.png)

*Drawn by `layout/render.py` from `make layout` at commit a240016, the layout of the CI run on 96e37d7.*

## Limits not met

The following rows are not met in the CI run on 96e37d7 and stand in `signoff/pending` with their
figures. All come from the extracted MDAC1 with the other blocks as schematics, except the comparator
rows, which are the comparator cell alone.

| Row | Limit | Worst figure | Cause, in short |
|---|---|---|---|
| bootstrap_vgs, bootstrap_vgd | 1.32 V | 1.345 / 1.344 V at ff_hot | phi1e goes 24 mV below vssa before each rising edge, kicked by the final driver gates, on the hold boosters' XM9 and XM10 |
| comparator_offset_sigma | 8 mV | 10.5 mV (30 samples, tt) | larger input devices met it but moved the outer thresholds in the converter |
| comparator_decide | 1 ns | 1.091 ns at ss_cold | latch regeneration at 1.08 V and -20 C |
| sub1_kick, sub1_cm | 10 / 6 mV | -39.3 / +41.2 mV at tt | the fitted split of the threshold error, with the hold 32 to 40 mV below vcm at the latch; the sub-ADC1 error itself is within 2.3 mV |
| sub1_band_low | 16 mV | +17.9 mV at ss_cold | the hold's common mode at the latch adds to the pins' 9 mV |
| sub2_kick, sub2_cm, sub2_mode | 10 / 6 / 3 mV | -10.3 / +9.95 / -6.2 mV at ss_cold | MDAC1's output common mode at the latch; the sub-ADC2 error is within 3.8 mV |
| sub3_threshold, sub3_kick, sub3_cm, sub3_mode, sub3_aperture | 16 / 10 / 6 / 3 / 5 mV | -31.7 / +23.0 / -48.1 / +29.1 / +26.3 mV | MDAC2's output common mode 29 mV above vcm at ss_cold and the DAC-switch step on residue 2 before lat1 |
| flash_threshold, flash_kick, flash_cm, flash_mode | 16 / 10 / 6 / 3 mV | -45.7 / -36.3 / +20.1 / -13.6 mV | the comparator dummies at ff_hot and MDAC3's output common mode 12 to 14 mV below vcm |

The redundancy budget above holds sub-ADC1 and sub-ADC2 within 41.0 mV of the 50 mV, and misses it for
sub-ADC3 at every corner and for the flash at ss_cold and ff_hot. Even so, the converter meets its SNDR
rows at every corner and on the three mismatch samples.

A listed miss of the project's own: mdac1_settle stopped with "Timestep too small" at one crossed corner
(ss at 1.32 V, outside CI), and MDAC1's differential margin fell to 58.3 degrees at ss with fast passives
there (design notes, crossed corners). The CI run took 88 minutes of wall time and 494 core-minutes
against the aims of 30 minutes and 200 core-minutes.
