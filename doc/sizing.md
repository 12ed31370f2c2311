# Stage scaling and amplifier sizing

The three MDAC amplifiers are written by the sizing tool in `pearl/`. It sweeps the PDK devices in ngspice, solves the two scaling factors of Choi et al., "A 14b 150 MS/s 140 mW 2.0 mm2 0.13 um CMOS A/D converter for software-defined radio systems", section 3.2, and writes `circuit/ota1.spice` to `circuit/ota3.spice` and `circuit/mdac_units.spice`. One command rebuilds the tables and the netlists, and its output is byte-for-byte repeatable.

```
python3 -m pearl.sizing --out circuit
```

The tables go to `build/tables/` and the scratch decks to `build/sizing/`. `--reuse-tables` skips the sweeps, and `--bits` and `--stages` start a run for another resolution.

## Amplifier

Every amplifier has the same topology. A PMOS input pair at an input common mode of about 0.3 V folds into NMOS sinks, an NMOS common-source second stage drives the output, and Miller compensation uses a cap_cmim with an rppd nulling resistor. All currents are mirrored from the 10 uA that the bias block sinks from the diode on `ibias`.

The switched-capacitor CMFB steers a small split current. Each side has its own PMOS source feeding a pair: one device (gate on the sense node) dumps its share to vssa and the other (gate on vssa) feeds the folding node. A higher output common mode raises the sense node, so more split current enters the folding node, the first-stage output rises and the output falls. We use steering because a sense node that drives an ordinary current source of either stage closes a positive loop through the inverting second stage. The sense capacitors stay on the outputs, and the refresh capacitors sit between vcm and vssa in the sampling phase and across the sense capacitors in the amplification phase.

| Port | Use |
|---|---|
| inp, inn | inputs, common mode about 0.3 V from the MDAC top-plate switches |
| outp, outn | outputs, 0.6 V plus or minus 0.25 V per side, outp rises with inp |
| cms, cmg | CMFB sense node and steering gates, joined outside the amplifier |
| vcm | output common-mode reference, 0.6 V |
| ibias | 10 uA sunk by the bias block from an internal diode |
| pa, pab, ps, psb | amplification and sampling phases with their complements |
| pd, pdb | power-down, every current cut by a minimum-length device |
| vdda, vssa | supply |

The CMFB sense node (cms) and the steering gates (cmg) are separate pins. Each MDAC brings them out beside its feedback return (vfbp, vfbn), and the top joins both pairs, so the loop testbenches can put Tian's probes in both loops of the real MDAC without a test device inside the block.

## Scaling results

| Quantity | Value |
|---|---|
| alpha1 | 0.133 (20 fF / 150 fF) |
| alpha1 from equation 1 without the floor | 0.147 |
| alpha2 | 0.18 |
| sampling noise, all stages | 2.47e-8 V^2 |
| amplifier noise budget | 3.88e-8 V^2 |
| amplifier noise used | 3.82e-8 V^2 |

We give the sampling capacitors of all stages 1.65e-8 V^2 for stage 1 plus 1.0e-8 V^2 for stages 2 and 3, which is half of their share. Equation 1 then asks for alpha1 of 0.147, which would make the stage 3 unit 3.2 fF. With the 20 fF unit floor inside the sum, stage 3 counts at the 80 fF that is built, and the smallest alpha1 that meets the budget puts stage 2 on the floor as well. Both later MDACs therefore use 20 fF units.

The amplifiers get what is left of 1.0e-7 V^2 after the margin, the sampling noise and the stage 1 feedback network, which we take as one more kT/C of 0.6 pF. Equation 2 is used as printed, because its noise density is already the differential one. For each alpha2 from 0.01 to 1 the tool sets gm1 of each stage to the larger of the noise need and the settling need (Cc at least 3 C1), then gm2 from equation 3 with the full pole gm2/(CL + C1 + C1 CL/Cc) and the load actually built. The total gm is smallest at alpha2 = 0.18, where every stage is settling-limited.

Stage 1 is drawn, so the tool takes its wiring from a C-only extraction of the layout made before this sizing: 90 fF on each summing node, 150 fF on each output as the differential loop sees it, and 34 fF on each first-stage output. Stages 2 and 3 keep estimates (5 fF at the input, 15 fF at the output). The first-stage output wiring raises C1, and Cc of at least 3 C1 then asks for more gm1 than the noise does, so stage 1 is sized for settling. With the estimates alone stage 1 had gm1 of 0.479 mS and gm2 of 0.616 mS, and its extracted loop kept 57 degrees at ss_cold.

| Stage | Cu (fF) | beta | gm1 (mS) | gm2 (mS) | Cc (fF) | CL (fF) | power at tt (mW) |
|---|---|---|---|---|---|---|---|
| 1 | 150 | 0.197 | 0.739 | 1.174 | 226 | 423 | 0.74 |
| 2 | 20 | 0.199 | 0.162 | 0.413 | 68 | 156 | 0.29 |
| 3 | 20 | 0.205 | 0.131 | 0.205 | 47 | 73 | 0.22 |

Power is the tool's sum of branch currents at 1.2 V. Cc is the built value, after gm1 is rounded up to whole 5 uA mirror fingers.

## Calibration constants

Three numbers in `pearl/design.py` come from the loop testbenches rather than from equations.

- The measured crossover is 0.70 of beta gm1/Cc, because the folding node keeps part of the signal current and the input pair runs below its table gm/ID. Cc is sized with this factor.
- Equation 3 is solved for 76 degrees, which lands near 73 to 75 degrees in simulation once the folding and mirror poles are counted.
- The common-mode loop is set to cross over at 0.45 of the differential one. At 0.8 the stage 1 common-mode margin was 66 degrees at tt.

The folding sinks take their gate voltage from a replica of half the folding node (top source with its cascode, half the tail through an input device at the input common mode, and half the split as steered at balance), so the sinks follow the sources at every corner. The sink width is then trimmed by an operating-point run at tt, in whole 10 nm steps of each finger because the layout's PCells draw contacts on that grid. The trimmed output common mode is within 4.3 mV of vcm at tt (the tool's trim run). With a finer trim, before the 10 nm steps, the same decks gave at most 4.4 mV at every corner.

## Loop results

The testbenches `benches/mdac1_loop.sp` to `benches/mdac3_loop.sp` hold the real MDAC in its amplification phase (static phases, DAC halves at the references through their switches) with its real next stage: MDAC2 sampling and sub-ADC2 for MDAC1, MDAC3 and sub-ADC3 for MDAC2, and the flash for MDAC3. Tian's probes break the differential loop at the feedback return and the common-mode loop at the CMFB link, and the benches print `pm_diff_deg` and `pm_cm_deg`. The bias block feeds each amplifier and its next stage, with its own vcmi, as in the converter. Figures are from `signoff sim signoff/pearl_adc.toml mdacN_loop --corner C` on the schematic, and for the drawn MDAC1 from the same bench on its extracted netlist.

| Loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| mdac1 differential PM (deg) / crossover (MHz) | 72.8 / 86.1 | 69.5 / 64.9 | 73.1 / 108.9 |
| mdac1 common-mode PM / crossover | 77.7 / 38.8 | 77.5 / 29.7 | 76.7 / 48.8 |
| mdac1 extracted, differential | 65.9 / 72.6 | 62.6 / 55.1 | 66.0 / 90.8 |
| mdac1 extracted, common-mode | 74.6 / 24.4 | 72.4 / 18.8 | 73.8 / 30.2 |
| mdac2 differential | 70.1 / 71.7 | 67.3 / 54.8 | 70.7 / 89.3 |
| mdac2 common-mode | 79.0 / 26.5 | 78.2 / 21.3 | 79.2 / 31.8 |
| mdac3 differential | 74.2 / 76.7 | 70.0 / 59.0 | 74.7 / 95.7 |
| mdac3 common-mode | 80.0 / 29.2 | 78.9 / 24.0 | 80.3 / 34.2 |

With the bias block the crossover follows the bias current, which spreads from 6.5 uA at ss_cold to 14.1 uA at ff_hot. At ss_cold the differential crossover of the extracted MDAC1 (55 MHz), MDAC2 and MDAC3 is therefore below the 60 MHz that the plan asks, while the MDAC1 schematic reaches 65 MHz. The drawn MDAC1 still settles to 0.02 mV at 20 ns there (mdac1_step), because its margin rose with gm2.

The differential loop gain at 100 kHz is 48 to 53 dB.

Power-down current of the three amplifiers together is 0.42 uA at ff_hot, from an operating point with pd high.

## Known limits

- The loop gain at 100 kHz is 48 to 53 dB, so the static gain error of stage 1 is about 0.25%. The NMOS devices of this PDK have an Early voltage near 2 V at 0.3 V drain bias, which limits the folding node impedance.
- In switched operation the MDAC2 and MDAC3 outputs sit up to 30 mV from vcm at their comparators' latch instant at ss_cold (comparator_threshold), because the common mode rises during sampling and the loop has not pulled it back 23 ns later.
- With the common-mode loop opened, the rest of the amplifier has a weak positive common-mode loop through the feedback capacitors, the input pair and its tail. The open-loop phase therefore rises by 180 degrees below 10 kHz before it falls. The closed loop is stable, and the margin is read at the crossover.
- A single finger of sg13_lv_pmos wider than about 10 um carries less current than a narrower one in this model, so every device is split into fingers of at most 4 um.
