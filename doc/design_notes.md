# Design notes

Each design failure met while building pearl_adc, with its cause and fix, and each attempt at a missed
limit with what changed and the figure. Figures name the bench and corner that gave them, and come from
schematic simulation unless a note says otherwise.

## Amplifiers and sizing tool

- **Starved tail.** A 32 um single-finger PMOS carried less current than a 4 um one, so the tail was
  starved and the amplifier railed. The sg13_lv_pmos model saturates its width dependence above about
  10 um a finger. Every device now uses fingers of at most 4 um.
- **Positive common-mode loop.** A CMFB sense node driving a plain current source, of either polarity,
  closed a positive loop through the inverting second stage. The CMFB now steers a split current with a
  PMOS pair, so a higher output common mode moves current into the folding node and lowers the output.
- **Conditional blocks in a cell.** An `.if` block inside the amplifier subcircuit failed with "device
  already exists", because the sign-off flattening hoists `.if/.else/.endif` out of the subcircuit. The
  loop break is now made outside the block (see the loop-break pins below).
- **Zero multiplier.** `m=0` on a PSP device gave a singular matrix on its internal nodes.
- **Sense-node operating point.** A 1 Gohm DC path for the floating CMFB sense node in the loop benches
  was pulled off by switch leakage. The benches use 10 Mohm from a servo that holds the output common
  mode at vcm.
- **Gate capacitance from the operating point.** The PSP operating-point `cgg` of a 4/0.13 um NMOS read
  1.1 fF where an AC current gives 6.0 fF, because it leaves out overlap. The tables take capacitance from
  AC currents.
- **Output common mode.** Mirror ratios at unequal drain voltages put the output common mode 30 to 90 mV
  off, magnified by the small split current. The tool trims the sink width at tt by an operating-point run,
  which leaves under 3 mV at tt and about +15 mV at ss_cold and -20 mV at ff_hot (loop benches, schematic).
- **Right-half-plane open-loop poles.** With the common-mode loop opened, a weak positive loop through Cf,
  the input pair and the tail lifts the open-loop phase by 180 degrees at low frequency. The closed loop is
  stable, and the loop benches read the margin modulo 360 degrees at crossover.
- **Loop gain.** The differential loop gain at 100 kHz is 50 to 52 dB (mdac1_loop to mdac3_loop, tt),
  limited by the NMOS output resistance near 0.3 V of drain bias. The static gain error of stage 1, about
  0.25 %, is 0.16 LSB referred to the input.
- **Output common mode across corners.** The sink trim at tt left the CM loop to supply the corner-dependent
  difference between the folding node's sources and sinks, about 1 to 2 uA, which the 49 uS of A_s gm_cm
  in ota1 turns into 20 to 40 mV. The trim deck of the tool, run at every corner with the input pair at vdd/4, gave
  +13 to +15 mV at ss_cold and -6 to -11 mV at ff_hot for ota1 to ota3. The sink gate now comes from a
  replica of one half of the folding node: half the tail through an input device, a top source under its
  cascode and half the split through a steering device, each at its own drain voltage, into a diode of one
  sink's width. Attempts, same deck (tt / ss_cold / ff_hot, worst of ota1 to ota3):
  - replica input device gated by vcp: +1.3 / +8.8 / -2.7 mV. vcp moves from 0.32 V to 0.61 V across
    corners, so the replica tail saw a different drain voltage from the real one, and the trim at tt
    absorbed the difference.
  - gated by vbn: -2.6 / -20.3 / +5.8 mV. At ss_cold the tail sits close to triode, and a drain 64 mV
    off moved the output by 14 mV.
  - gated by a quarter of vdh from an rppd divider (vcmi is a quarter of vdda): -2.3 / -5.5 / +4.4 mV.
  - the same with the sink width on a 0.01 um grid, where a 0.05 um step of a 24 um sink was about
    3 mV: -0.6 / -3.9 / +4.4 mV (ota1 -0.1 / -2.1 / +3.1). The rest comes from drain voltages that the
    replica does not copy exactly (top source 7 mV, sink 11 mV at ss_cold).
  The replica adds five MOS and the divider to each amplifier and 80 uA to ota1, and the headers grew to
  76, 40 and 32 um. The tool now takes 5 fF for each comparator input (AC run of the cell in reset),
  where it had 3 fF. Margins with the amplifiers and comparator as committed (mdac1_loop to mdac3_loop,
  differential / common mode, tt, ss_cold, ff_hot):

  | Loop | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | MDAC1 | 69.5 / 78.7 | 70.1 / 77.3 | 67.2 / 78.7 |
  | MDAC2 | 70.0 / 78.3 | 69.1 / 77.8 | 69.0 / 77.7 |
  | MDAC3 | 74.4 / 80.0 | 72.0 / 79.6 | 72.9 / 79.4 |

- **Output common mode in switched operation (open).** The threshold bench showed the MDAC2 and MDAC3
  outputs 18 and 31 mV below vcm at their comparators' latch instants at tt, with MDAC1 near vcm. Each
  output rose by 35 to 116 mV in its sampling phase, and the CM loop pulled it back with overshoot while
  amplifying. A bench of MDAC2 alone with its real next stage, bias block and phase generator (tt) gave
  0.637 V at the end of sampling and 0.591 V at the end of amplification. The charge of the 1 um
  sense-side CMFB switches lands on refresh capacitors of 5 to 17 fF. Narrowed to 0.3 um they give 0.610 V
  and 0.598 V at tt, 0.595 V and 0.589 V at ss_cold, 0.623 V and 0.604 V at ff_hot (same bench, amplifiers
  sized for the 2.2 um^2 comparator). At the latch instants in the threshold bench (tt, committed cell)
  MDAC1 to MDAC3 sat 4.2, 10.6 and 9.5 mV below vcm. The 3 mV aimed at is not met: the rest is the static
  replica error above and the part of the sampling-phase excursion that the CM loop, crossing over at 22
  to 35 MHz, has not removed 23 ns later.
- **CMFB charge in power-down.** The outputs are now tied to vcm and the sense node to vssa while pd is
  high, by minimum transmission gates and one NMOS in each amplifier, so the sense capacitors keep their
  working charge and the output common mode starts at its level.
- **Loop break in the product.** The first amplifier opened its common-mode loop for the probe through a
  pass device whose multiplier the bench set, a test switch inside the block that an extracted netlist would
  lose. The feedback return (vfbp, vfbn) and the CMFB link (cms, cmg) are now pins of each MDAC, joined in
  the top, and the loop benches put Tian's probes between them around the real MDAC and its real next stage.
- **Stage 1 sized for its drawn wiring.** On its extracted netlist the drawn MDAC1 had about 10 degrees
  less differential margin than on its schematic, and 18 % less crossover: 59.7, 57.3 and 59.8 degrees at
  tt, ss_cold and ff_hot, 46 MHz at ss_cold (mdac1_loop, extracted). Capacitors added to the schematic
  loop at ss_cold, one group at a time, split the loss. 88 fF on each summing node took the crossover
  from 56 to 51 MHz. 120 fF on each output with 34 fF between the outputs cost 5.6 degrees, and 34 fF on
  each first-stage output with 36 fF on each folding node cost 4.2 degrees. Attempts:
  - the tool takes 150 fF of output wiring for stage 1 and keeps its other estimates: gm2 0.616 to
    0.949 mS, 62.4 degrees but 48.5 MHz at ss_cold (mdac1_loop, extracted). ota2 and ota3 were unchanged.
    Not kept, because the crossover stayed low.
  - the tool takes stage 1's extracted wiring on the summing node (90 fF), the output (150 fF) and the
    first-stage output (34 fF). Cc of three C1 then asks for more gm1 than the noise budget, so stage 1
    is sized for settling: gm1 0.479 to 0.739 mS, gm2 0.616 to 1.174 mS, Cc 182 to 226 fF, sense
    capacitors 37 to 76 fF, and 0.51 to 0.74 mW by the tool's sum. alpha2 moved from 0.36 to 0.18, which
    took ota2's gm1 from 0.173 to 0.162 mS. Extracted: 65.7, 62.4 and 65.8 degrees, 55.0 MHz at ss_cold.
    Kept.

  The steering devices of the new ota1 had two fingers of 3.175 um, which the kit's PCell drew with
  merged contact rows (M3.c1). Every finger is now on the 10 nm grid, which moved ota3's input devices
  from 6.35 to 6.36 um. Margins as committed (differential / common mode, schematic unless marked):

  | Loop | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | MDAC1 | 72.8 / 77.7 | 69.5 / 77.5 | 73.1 / 76.7 |
  | MDAC1, extracted | 65.9 / 74.6 | 62.6 / 72.4 | 66.0 / 73.8 |
  | MDAC2 | 70.1 / 79.0 | 67.3 / 78.2 | 70.7 / 79.2 |
  | MDAC3 | 74.2 / 80.0 | 70.0 / 78.9 | 74.7 / 80.3 |

  Against the amplifiers before this change (69.4 / 78.7, 66.5 / 77.3, 69.8 / 79.3 for MDAC1, same
  bench), the common-mode margin of MDAC1 fell by 1.0 degree at tt and 2.6 degrees at ff_hot, because
  the larger sense capacitors doubled its crossover (20 to 39 MHz at tt). mdac1_settle gives 0.0075,
  0.025 and 0.0004 mV at tt, ss_cold and ff_hot (schematic). The wider header of ota1 took the
  power-down current at ff_hot from 3.38 to 3.48 uA and the tool's leakage estimate from 3.98 to
  4.10 uA (adc_sleep, schematic, limit 5 uA). The other whole-converter benches were not run again.

- **Pins read after the switches opened.** On the merged circuit (dummies, split phase drivers, resized
  ota1) comparator_threshold failed at every corner with "no evaluation near the threshold": the band
  figures keep only evaluations whose pins sit within 3 mV of vcm plus or minus 9 mV, and the pins,
  read 0.1 ns before lat1, were 9 to 21 mV below their sources, because the switches opening draw
  charge through the 50 ohm source. The pins' common mode is now read 1.5 ns before lat1, while the
  switches still track, which is the level the hold samples. The threshold figures of the merged
  circuit stand in `signoff/pending` (comparator_threshold, schematic, 0.5 ns limit).

- **Comparator load behind the cell (open).** The sizing tool still loads each residue with 5.0 fF a
  comparator input, the reset input capacitance before the kick-cancelling dummies. The cell with them
  presents 11.2 fF (AC run of the cell, tt). The amplifiers were not resized for it: with the new cell
  the differential margins at ss_cold are 65.4, 65.4 and 66.4 degrees for MDAC1 to MDAC3 (mdac1_loop to
  mdac3_loop, schematic, before the resized ota1), above the 60 of the specification. Resizing moves every amplifier, the drawn
  MDAC1 and every whole-converter figure, so it waits for the next sizing pass.

- **Planted fault no longer caught.** With the resized ota1 (larger gm2 and Cc against the extracted
  wiring) the planted fault, Miller capacitors taken from the first-stage outputs instead of the far end
  of the nulling resistors, leaves mdac1_pm_diff at 60.6 deg at ss_cold (mdac1_loop, schematic, patched
  copy), inside the 60 deg row. The fault stays as it is and stands as a miss in `signoff/pending`.

## Comparator, sub-ADC, flash and ladder

- **Slow decision at ss_cold.** The first comparator took 1.83 ns for 2 mV at ss_cold, because its output
  common mode fell to about 0.53 V and output buffers added a stage. The cross-coupled devices were
  lengthened (NMOS 0.25 um, PMOS 0.2 um), the buffers removed so the SR gates drive the load, and the tail
  set to 4 um: 0.94 ns (comparator_decide, ss_cold).
- **Reset leakage.** Keepers of 2.5 um and a 6 um tail, single off devices across the supply, leaked 37 nA
  a cell at ff_hot. Keepers of 0.5 um and a 4 um tail leak 22.8 nA (comparator_decide, ff_hot), 0.57 uA for
  all 25 cells against their 0.75 uA share.
- **Kickback into a stiff source.** A +2 mV input decided the wrong way when the signal had a 100 ohm source
  and the thresholds a 4 kohm and 1 pF tap, because kickback moved the two pairs' common modes differently.
  The bench gives the signal a 1 pF hold capacitor as in the converter.
- **State-dependent trip point.** The trip point leaned about 4.5 mV against the last decision, because the
  gate load of the SR latch's set device depends on the held state. Narrowing it from 2.5 um to 1.5 um gives
  about 2.5 mV and keeps 0.94 ns at ss_cold.
- **Ladder switch.** A minimum-length PMOS at vrefp showed about 230 ohm even at 40 um and put taps 6 mV
  off. The power-down switch is a 40 um NMOS at the vrefn end (about 30 ohm), and the taps are within
  1.2 mV at tt (ladder_taps).
- **Offset above its budget (open).** The offset sigma is 10.1 mV over 30 fixed-seed samples at tt
  (comparator_offset, 0.81 um^2 inputs), against 8 mV. A 10 mV shift on one gate moved the trip point by
  7.5 mV for an input device, 6.0 mV for a latch NMOS, 2.5 mV for a latch PMOS and under 0.5 mV for the
  precharge and SR devices (0.5 mV steps, tt), so a latch NMOS counts 0.8 of an input device, but the
  four input devices dominate. Attempts:
  - inputs 2/0.8 um, latch NMOS 2/0.3 um, PMOS 2/0.2 um, tail 5 um: 9.5 mV over 10 samples, 1.12 ns for
    2 mV at ss_cold (comparator_decide).
  - inputs 4/0.8 um, latch NMOS 3/0.5 um: 1.56 ns at ss_cold, dropped.
  - inputs 4/0.6 um, tail 8 um: the decide bench's 2 mV steps no longer flipped it at ss_cold, because
    the kickback and its compensation no longer balanced, and the tail leaked 39 nA at ff_hot. Dropped.
  - inputs 2.7/0.6 um, latch NMOS 3/0.3 um, tail 6 um: 1.05 ns, and the same 9.4 mV over the same 10
    draws as the first attempt, whose inputs had the same area.
  - inputs 2.7/0.8 um (2.2 um^2), the rest as before: **6.97 mV over 30 samples** at tt, 1.07 ns at
    ss_cold, 32 nA in reset at ff_hot, compensation capacitors of 4.7 fF. Each input presents 10.4 fF in
    reset against 5.0 fF (AC run of the cell). The threshold bench then put every outer threshold more
    than 32 mV high at tt, against 20 to 39 mV with 0.81 um^2 inputs (see the kickback note below), so
    this cell was not kept.
  The offset and the kickback pull the input area in opposite directions while sub-ADC1 reads 1 pF and
  the later sub-ADCs read a residue whose sampling capacitors have just been switched off.
- **Decision time (open).** Wider devices in the SR latch's set paths, where the second output waits for
  the first, gave 1.09 ns for 2 mV at ss_cold against 1.11 ns, and 26.5 nA in reset at ff_hot against
  22.8 nA (comparator_decide). This is the cell now, still above 1 ns.
- **Freeze with a few microvolts of input (review D4).** comparator_freeze searches the input at ss_cold by
  bisection over 14 runs down to a 4.9 uV window around the trip point of a sub-ADC1 comparator, clocked by
  the phase generator, driving an MDAC1 DAC slice and a kit flip-flop on clk_dig. Every run gave the same
  level at the DAC plates at the end of phi2 and at the flip-flop: freeze_mismatches = 0, with the first
  resized cell (inputs 2/0.8 um) and with the committed cell. Even 4.9 uV from the trip point the decision
  ends before phi2 rises 2.8 ns after the latch edge, so the held state never reaches the DAC.
  The window is printed only when the bisection saw both decisions. Before, it was printed as
  80 mV / 2^14 on every run, so a comparator stuck at one level passed it (review V6).
- **Threshold bench.** comparator_threshold runs the three MDACs, sub-ADC1 behind its bootstrapped 1 pF
  holds, sub-ADC2, sub-ADC3, the flash, the ladder, the bias block and the phase generator as in the top
  level, with each stage's DAC code from the bench so that a residue can be placed beside an outer
  threshold. The first version read the imbalance of the integrating nodes at mid-supply and gave +152 mV
  on the flash at tt, an extrapolation from evaluations that had all decided low. The trip point now
  comes from the latch outputs' regeneration, extrapolated back to its start, between two evaluations that
  decided differently. Where every evaluation decided the same way, the trip point lies outside the
  bench's search and is not known. The script then leaves out that comparator's error and kick figures,
  with a line on stderr, so their rows read as not measured. It used to print the bracket's end, which
  let a trip 20 mV low read as -8 mV (review V6). The search was 8 mV below and 32 mV above the ideal
  threshold until the change below.
- **Wider searches and sign changes in the latch.** On the extracted MDAC1 the two-level searches left
  sub-ADC2, sub-ADC3, the flash and the quiet cell without a bracket at tt or ff_hot, and at ss_cold one
  flash evaluation stopped the script with "growth window too short", so no figure came out at all. We
  changed the measurement, not the circuits:
  - Each threshold is searched at seven levels, from 56 mV below to 40 mV above its ideal value in
    16 mV steps. A first version with five levels (24 mV below to 40 mV above) still left sub-ADC3 at
    tt and ss_cold and the flash at ss_cold with every evaluation high, because residues 2 and 3 land
    12 to 20 mV above their set values on the extracted MDAC1 (sub-ADC3 read -7.1 mV at tt for a level
    set 24 mV below its threshold). The search now reaches about 40 mV either side at the comparator.
  - The trip point is interpolated between the evaluations on either side of it, the highest input that
    decided low and the lowest that decided high. With seven levels a line through every evaluation near
    the threshold would be biased by the imbalance saturating at large overdrive. A zero crossing outside
    that bracket is an error and is no longer clamped to the bracket's end.
  - The latch difference changes sign in nearly every evaluation at both corners. It starts with up to
    13 mV of the other sign and crosses over as the cross-coupled pair takes over. The regeneration fit
    uses the growth of the decided sign after the last crossing, which extrapolates to the small
    imbalance that decides, signed as the decision. At ss_cold ngspice steps 60 to 80 ps through
    regeneration, so that growth can hold a single output point. Such an evaluation keeps its decision,
    which still bounds the search, and the next evaluation on its side takes its place in the
    interpolation. The script lists it on stderr. A search that cannot be read leaves out only the
    figures it feeds.
  - The common-mode slope comes from the two band searches. Without both of them every cm and kick figure
    is left out, where it used to be fitted to evaluations that did not bracket their trip.

  comparator_threshold on 695118c (extracted MDAC1, one run a corner), all in mV except the slope:

  | Figure | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | sub-ADC1 threshold error, pins at vcm | -7.42 | +1.16 | -8.26 |
  | sub-ADC1 threshold error, pins 9 mV below / above vcm | +3.61 / -19.32 | +17.05 / -14.20 | -0.63 / -16.88 |
  | sub-ADC1 kick / cm / aperture / mode | -34.31 / +30.63 / +3.58 / -24.06 | -7.21 / +6.25 / +7.10 / -3.71 | -22.85 / +26.36 / +2.94 / -28.90 |
  | sub-ADC2 threshold error | +39.89 | above +41.3 (not bracketed) | +35.62 |
  | sub-ADC2 kick / cm / aperture / mode | -7.43 / +51.05 / -0.16 / -39.89 | not bracketed / +64.34 / +0.62 / -37.23 | +10.11 / +37.28 / +0.07 / -40.88 |
  | sub-ADC3 threshold error | -24.53 | -38.79 | +9.56 |
  | sub-ADC3 kick / cm / aperture / mode | -15.73 / -5.06 / +16.29 / +4.09 | +14.84 / -55.74 / +8.96 / +32.17 | +24.00 / -2.68 / +26.39 / +3.13 |
  | flash threshold error | -10.20 | -45.68 | +28.37 |
  | flash kick / cm / aperture / mode | -22.05 / +17.31 / -0.54 / -11.79 | -34.30 / -9.68 / +0.87 / +7.26 | +25.51 / +10.80 / -0.09 / -10.96 |
  | cell trip on quiet sources, sub-ADC / flash taps | -3.73 / -5.45 | +2.12 / -1.69 | -11.76 / -7.95 |
  | common-mode slope | -0.411 %/mV | -0.557 %/mV | -0.293 %/mV |

  At ss_cold sub-ADC2 decided low at every level up to +41.3 mV, in line with its cm term of +64 mV from
  MDAC1's output common mode 37 mV below vcm, so its threshold and kick rows stay without a figure. The
  flash's -45.7 mV at ss_cold lies 1 mV inside its lowest evaluation, and the sub-ADC cell on quiet
  sources trips at -11.8 mV at ff_hot, below the old search. Five evaluations at ss_cold, all 16 mV or
  more from their trip points, kept only their decisions, and none at tt or ff_hot. The deck grew from 15 to 45 samples
  and from 865 to 2365 ns. Its cost in CPU seconds on one core, with every core of the machine busy
  (the seven- and five-level runs include MDAC1's extraction and the script, a few seconds):

  | Deck | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | two levels, before (same netlists) | 584 | not run | not run |
  | five levels, not kept | 1022 | 1122 | not run |
  | seven levels | 1491 | 1566 | 1381 |
- **Kickback by the input channel charge (open).** In the converter every outer comparator decided low
  at 12 mV above its threshold at tt. A sub-ADC1 hold lost 9 % of its differential value and 68 mV of
  common mode within 0.5 ns of the latch edge, and residue 3 lost up to 20 %. The input devices draw their
  channel charge from the input when the tail turns on, and that charge follows the gate voltage, so a
  capacitor to the clock cancels only its common part. A single cell on floating 1 pF inputs loses 1.9 %
  of a 325 mV input (2.2 um^2 inputs), and six cells lose six times as much. Thresholds at tt (bench
  brackets 8 mV below and 32 mV above):

  | Cell | sub-ADC1 | sub-ADC2 | sub-ADC3 | flash |
  |---|---|---|---|---|
  | 0.81 um^2 inputs, as committed | +21.6 mV | +21.0 mV | above +34.9 mV | above +38.8 mV |
  | 2.2 um^2 inputs | above +32 mV | above +32.3 mV | above +35.2 mV | above +39.3 mV |

  With the committed cell the two comparators on quiet 100 ohm sources in the same bench trip 4.7 mV
  (sub-ADC taps) low and 1.3 mV (flash taps) high, so the taps lose part of their difference too, but
  less than the hold and the residues. sub-ADC1's threshold moves by 1.3 mV for each mV of input common
  mode at tt (review R3), because the kick also takes the hold's common mode down (68 mV with the
  2.2 um^2 cell), where the signal pair has little overdrive left. The committed cell at every corner
  (comparator_threshold, upper outer thresholds; "above" marks a bound set by the upper bracket):

  | Figure | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | sub-ADC1 threshold, pins at vcm | +21.6 mV | above +32 mV | +4.7 mV |
  | sub-ADC1 threshold, pins 9 mV below / above vcm | above +32 / +10.8 mV | above +32 / +29.8 mV | +17.3 / +3.7 mV |
  | sub-ADC1 aperture at 28 mV/ns | 10.8 mV | 22.2 mV | 6.8 mV |
  | sub-ADC2 threshold | +21.0 mV | above +32.9 mV | +17.8 mV |
  | sub-ADC3 threshold | above +34.9 mV | above +33.1 mV | above +35.3 mV |
  | flash threshold | above +38.8 mV | above +35.8 mV | above +39.0 mV |
  | MDAC1 / MDAC2 / MDAC3 output common mode at the latch | -4.2 / -10.6 / -9.5 mV | -2.4 / +17.5 / +29.5 mV | +6.2 / -2.0 / -2.7 mV |

  The tt and ff_hot runs started from an operating point with the MDAC outputs and sense links set by
  .ic. At ss_cold that start stopped with "timestep too small" on the reference inductor 1.6 ns in, so the
  bench now starts in power-down, where the CMFB holds its working charge, and the ss_cold column comes
  from that version. The bench takes about 12 CPU minutes a corner, more than the few minutes aimed at.
  Compensation capacitors sized to null the common-mode kick of one cell (7.3 fF with 2.2 um^2 inputs)
  left sub-ADC1 to the flash above +12 mV at tt.
- **Kick-cancelling dummies on the clock (not kept).** In place of the four 2.5 fF capacitors to the clock,
  each gate got an NMOS of 1.2/0.6 um with its source and drain on the clock. Its channel is present in
  reset and leaves as the clock rises, so it returns the same gate-dependent charge that the input device
  draws when the tail falls. Six cells on a floating 1 pF pair lost 0.4 to 0.9 mV of a 312.5 mV input
  0.3 ns after the edge, against 12 mV with the committed cell, at tt, ss_cold and ff_hot (scratch deck,
  schematic). Equal dummies (1.35 um) over-returned by about 1 mV, and the capacitors to the clock were no
  longer needed, because the dummies' overlap gives the common part. comparator_threshold at tt (schematic)
  then gave +28.0 mV for sub-ADC1, +7.2 mV for sub-ADC2, +15.9 mV for sub-ADC3 and 0.0 mV for the flash.
  At ss_cold the residues jumped by up to 100 mV of common mode before the latch edge, because the dummies
  put about 45 fF a cell on the latch clock, slowed its edge and released their charge before the tail
  fell: sub3_mode +70.4 mV and flash_mode +64.9 mV. At ff_hot the bench stopped with "no evaluation near
  the threshold", because the pins read 3.3 mV above vcm at the latch. Not kept.
- **Dummies behind a resistor (kept).** The dummies' source and drain now hang on a copy of the clock
  behind about 5 kohm of rppd, so the latch clock sees one resistor, and the charge comes back within
  0.05 ns of the tail's fall at tt instead of ahead of it (1 pF scratch deck: a 12 mV jump at the edge
  falls to 1 mV). comparator_threshold, schematic, upper outer thresholds:

  | Figure | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | sub-ADC1 threshold, pins at vcm | +27.9 mV | +28.8 mV | +27.4 mV |
  | sub-ADC2 threshold | +4.6 mV | +15.5 mV | +17.0 mV |
  | sub-ADC3 threshold | +12.5 mV | +5.6 mV | +9.9 mV |
  | flash threshold | +0.6 mV | -0.2 mV | +36.1 mV |
  | sub1 / sub2 / sub3 / flash kick term | -38.6 / -9.1 / -29.6 / -19.5 mV | -0.9 / +7.1 / +22.7 / +3.3 mV | -42.9 / +19.3 / -54.8 / +18.6 mV |
  | hold / MDAC1 / MDAC2 / MDAC3 common mode at the latch | -35.2 / -10.2 / -23.1 / -10.3 mV | -25.7 / -7.6 / +16.7 / +5.1 mV | -46.3 / -4.0 / -43.0 / -12.7 mV |
  | common-mode slope of the threshold | -0.65 %/mV | -0.35 %/mV | -0.54 %/mV |

  sub-ADC3's threshold is inside 16 mV at every corner, and sub-ADC2's and the flash's at two. The hold no
  longer moves at the latch (1 mV at 0.3 ns), but it sits 26 to 46 mV below vcm from the moment its switch
  opens, and with the slope above that alone is the +28 mV of sub-ADC1. At ff_hot the residues rise 10 to
  17 mV in the 0.3 ns after the latch edge and then fall, which is where the flash's +36.1 mV comes from.
  The kick and common-mode terms are split by a slope fitted to two sub-ADC1 evaluations, so they are large
  and of opposite sign wherever a common mode is far from vcm. The same cell gives 1.091 ns for 2 mV at
  ss_cold and 26.5 nA in reset at ff_hot (comparator_decide), 10.50 mV offset sigma over 30 samples at tt
  (comparator_offset, a new draw because the cell has more devices) and no freeze mismatch with a 4.9 uV
  window (comparator_freeze, ss_cold).
- **A longer delay to the dummies (not kept).** To stop the residues rising after the latch edge at
  ff_hot, the resistor went from 10 um to 20 um (about 10 kohm). comparator_threshold (schematic) then
  gave +29.2 mV for sub-ADC2 and +38.8 mV for the flash at ff_hot, against +17.0 and +36.1 mV, and +30.1
  and +38.1 mV at tt, against +4.6 and +0.6 mV. sub-ADC3 stayed inside 16 mV (+8.8 and +10.3 mV). Late
  dummies leave the input devices' draw uncancelled while the latch integrates. Not run at ss_cold and not
  kept.
- **Input load of the new cell.** A dummy is an inverted channel in reset, so each input presents 11.2 fF
  in reset against 5.0 fF before (AC run of the cell, tt), and each sub-ADC adds about 37 fF a side to the
  MDAC output it reads. At ss_cold mdac2_loop gives 65.4 degrees against 67.0 with the committed cell, and
  mdac1_loop 65.4 and mdac3_loop 66.4 degrees (schematic). The sizing tool still takes 5 fF a comparator
  input.
- **Whole converter with the new cell.** adc_sine at tt (schematic, one run with three fixed-seed
  mismatch samples) gave 54.4 dB nominal and 54.2, 53.4 and 54.3 dB on the three samples, against 51.4,
  52.1 and 50.1 dB with the committed cell in the sign-off run of the last CI, so sndr_mismatch is met.
  Stage 3 overran its redundancy once on the second sample (stage3_overrange = 1, with 43.8 mV as that
  run's worst implied stage-3 threshold error) and on no other run. The worst implied threshold errors over the four runs were 50.6 mV in
  stage 1, 31.3 mV in stage 2, 82.9 mV in stage 3 and 78.1 mV in the flash. The run took 125 CPU minutes
  for its four records.

- **Threshold bench held an old hold.** comparator_threshold typed its own sub-ADC1 hold, and still
  had the 27 um switch on a 28 um boost capacitor after the converter's hold went to 23 um on 15 um. The
  larger boost left more channel charge on the holds. The bench now instances sample_hold, as the top
  level does. With the 24 um hold the sub-ADC1 threshold error became +25.5, +29.1 and +23.1 mV at tt,
  ss_cold and ff_hot (against +27.9, +28.8 and +27.2), and the hold still sat 25, 19 and 30 mV below vcm
  at the latch (comparator_threshold, schematic). The other sub-ADCs and the flash moved by under 1 mV.
- **Turn-off charge returned on lat1 (kept).** The hold switches leave their channel charge on the holds
  as they open. A 23 fF cap_cmim from lat1 to each hold plate returns it, because lat1 rises only after
  the switches are off (hold_off_margin_ns) and as the comparators start to integrate. The size is set by
  the 25 to 30 mV drop on 1 pF and its comparators. comparator_threshold (schematic):

  | Figure | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | sub-ADC1 threshold error | +3.8 mV | +4.3 mV | +0.6 mV |
  | pins 9 mV below / above vcm | +14.2 / -3.4 mV | +14.9 / -10.0 mV | +16.0 / +2.5 mV |
  | common-mode term / kick term | +24.2 / -18.3 mV | +19.3 / -23.7 mV | +22.4 / -13.7 mV |
  | aperture | 16.1 mV | 28.7 mV | 12.5 mV |

  sub1_threshold now holds at every corner, and the band rows hold within 16 mV, +16.0 mV at ff_hot by
  less than 0.1 mV. The bench reads the hold's common mode just before the latch edge, before the charge
  comes back, so the fitted split (review C3) puts about +20 mV in the common-mode term and the same with
  the opposite sign in the kick term. The total is what the redundancy sees.

- **Offset with both pairs counted (review V3, open).** A 10 mV threshold shift on one gate moves the trip
  point by 10 mV for every input device, 6 mV for a latch NMOS and 1 to 2 mV for a latch PMOS (offset
  bench with 1 mV steps, nominal tt), for both sizes measured. The kit draws each device's threshold
  shift per instance from the seed, and the same seeds give the same draws scaled by the device area, so
  we read the draws back from the operating point of each of the 30 samples and weighted them with these
  sensitivities (scratch scripts, not kept). That predicts 10.3 mV for the committed cell (10.50 mV measured) and 7.6 mV for
  3.6/0.4 um inputs with 3/0.25 um latch NMOS (8.23 mV measured over the first 26 samples), and it says
  the inputs need about 2 um^2 each to land near 7 mV, while the latch NMOS beyond 1 um^2 gain little.
  comparator_decide at ss_cold (schematic, scratch copies of the cell, dummies at 0.89 of the input
  width):

  | Inputs | Latch NMOS | Tail | Decision for 2 mV |
  |---|---|---|---|
  | 1.35/0.6 um (committed) | 1.5/0.25 um | 4 um | 1.091 ns |
  | 2.4/0.6 um | 3/0.25 um | 4 um | 1.028 ns |
  | 2.4/0.6 um | 3/0.25 um | 6 um | 0.996 ns |
  | 2.4/0.6 um | 2.5/0.3 um | 5 um | 1.004 ns |
  | 3.6/0.4 um | 3/0.25 um | 4 um | 0.942 ns |
  | 4/0.5 um | 4/0.25 um | 4 um | 0.971 ns |
  | 5/0.4 um | 4/0.25 um | 4 um | 0.939 ns |

  A latch PMOS of 3 um instead of 1.5 um was slower (1.061 ns), and 4/0.25 um latch NMOS behind the
  committed inputs took 1.229 ns. Six cells of 5/0.4 um inputs on a floating 1 pF pair lost 2.1 mV of
  266 mV 0.3 ns after the edge with 4.44 um dummies and 0.1 mV with 5 um ones (tt, scratch deck), so the
  dummies were made equal to the inputs. Attempts with 5/0.4 um inputs and
  dummies and 4/0.25 um latch NMOS, which differ in the resistor ahead of the dummies:
  - 5 kohm, as committed. comparator_offset gave **6.82 mV over 30 samples** (tt) and comparator_decide
    0.939, 0.551 and 0.411 ns at ss_cold, tt and ff_hot, with 31.1 nA a cell in reset at ff_hot against
    26.5 nA. comparator_threshold at tt stopped without figures: residue 3 fell by 65 mV within 0.1 ns
    of lat2 (41 mV with the committed cell), and a flash evaluation 4.5 mV above its threshold changed
    sign during regeneration, so its growth could not be fitted. Seven cells on a 2.4 kohm and 60 fF
    source (a residue node) moved the input by -14.0, +1.1 and -25.1 mV on average over the first 0.3 ns
    at tt, ss_cold and ff_hot, against +2.5, +7.5 and +0.6 mV with the committed cell. The dummies are
    2.8 times larger, so the same resistor returns their charge later. With this cell lat1 and lat2
    rose in 0.59 ns at ss_cold in phase_timing, against 0.36 ns with the committed cell.
  - 2.5 kohm, which keeps the committed RC: -1.9, +10.0 and -8.7 mV on the residue-like source, but the
    2 mV steps either side of comparator_decide no longer flipped the cell at ss_cold, so it gave no figure.
  - 3.8 kohm: 0.982 ns at ss_cold (comparator_decide) and -7.9, +5.4 and -16.9 mV on the residue-like
    source. comparator_threshold at tt (schematic) gave sub-ADC1 +20.6, sub-ADC2 +32.5, sub-ADC3 +19.7
    and flash +39.4 mV, with kick terms of +3.4, +30.4, +25.2 and +30.3 mV, against +6.1, -0.7, +8.9 and
    +3.9 mV with the committed cell in the same bench. The offset was not run again for this resistor.


  Three sigma of offset falls by about 11 mV while the thresholds move by 11 to 36 mV, so the
  resized cell spends more of the redundancy than it frees, and the committed cell is kept. Its offset
  (10.50 mV) and decision time (1.091 ns) stay above their rows. We have not separated the kick into
  its parts. The 5 um devices carry 3.7 times the gate-drain overlap of the committed ones, and the charge
  it passes as da and db fall is not cancelled by a dummy on the clock, so we expect a larger input pair
  to need its drains isolated from the latch (a cascode or a preamplifier stage) rather than a larger
  dummy.
  comparator_freeze at ss_cold, whose blocks did not change, still gives no mismatch with a 4.9 uV
  window (schematic).
- **Residues open-loop at the later latch edges (review V2).** MDAC2 and MDAC3 opened their feedback
  switches on pa, together with the DAC switches, so when lat1 fired sub-ADC3 (0.15 to 0.36 ns after phi1
  falls, phase_timing) residue 2 had gone open-loop with the switch charge on its summing node, and the
  same held for residue 3 at lat2. Their feedback switches now run on psb, as MDAC1's do, and stay closed
  from the end of the sampling phase until the next one begins. At the end of the sampling phase the
  feedback closes while the input switches open, 0.23 to 0.61 ns after pse has taken the sample, with the
  top plates already floating. At its start the feedback opens as the input, reset and summing-node
  switches close, at least 0.9 ns after the latch edge (residue_held_at_latch). A whole-converter deck at
  ff_hot (phase_timing's deck with MDAC2 and MDAC3 nodes saved, 300 ns from pd release, schematic, not
  kept) gave at most 1.125 V gate-source or gate-drain on the feedback, input and DAC phase devices of
  both MDACs, plates between 0.33 and 1.12 V, and summing nodes above 0.15 V from 100 ns on. The MDAC2
  summing node dips to -0.245 V once, 4.6 ns after pd falls, while the amplifier is still waking.
  In power-down the feedback switches are now closed, between a plate and an output held at vcm, and
  adc_sleep at ff_hot still gives 3.48 uA (schematic). mdac2_loop and mdac3_loop at ss_cold give 65.7
  and 66.4 degrees differential and 77.4 and 77.2 degrees common mode, as the loop benches close the
  feedback either way.
  comparator_threshold after the change (schematic, committed comparator), with the last CI run's
  figures before it where signoff/pending lists them:

  | Figure | tt | ss_cold | ff_hot | before |
  |---|---|---|---|---|
  | sub-ADC3 threshold | +8.9 mV | +1.5 mV | +18.5 mV | +29.4 mV at ff_hot |
  | sub-ADC3 kick / cm | +15.7 / -5.1 mV | +42.1 / -45.2 mV | +29.3 / -2.8 mV | +52.0 / -54.6 mV at ss_cold |
  | sub-ADC3 mode | +6.8 mV | +30.2 mV | +3.8 mV | +34.0 mV at ss_cold |
  | sub-ADC3 aperture | 12.5 mV | 7.3 mV | 21.8 mV | 32.7 mV at ff_hot |
  | flash threshold | +3.9 mV | +1.9 mV | +36.4 mV | +35.9 mV at ff_hot |
  | flash kick / cm | -1.1 / +13.1 mV | +4.1 / +0.8 mV | +30.8 / +13.6 mV | +30.4 mV at ff_hot / +17.9 mV at tt |
  | flash mode / aperture | -14.7 / -0.5 mV | -2.2 / +0.8 mV | -15.4 / -0.1 mV | -15.3 mV at tt |
  | sub-ADC2 threshold / kick | -0.7 / -3.9 mV | +10.6 / +3.7 mV | +6.4 / +12.6 mV | +12.5 mV kick at ff_hot |
  | sub-ADC2 mode / aperture | -6.6 / -0.2 mV | -1.8 / +0.7 mV | -2.7 / -0.0 mV | -6.6 mV at tt |
  | sub-ADC1 threshold / aperture | +6.1 / 16.1 mV | +3.7 / 28.7 mV | +0.5 / 12.5 mV | 28.7 mV at ss_cold |

  sub-ADC1 reads the hold, which did not change (sub1_cm +20.3, +18.1 and +22.2 mV, sub1_kick -10.7,
  -19.0 and -13.7 mV, band rows +13.9 / +0.5, +15.0 / -10.0 and +16.0 / +2.7 mV at tt, ss_cold and
  ff_hot). The flash at ff_hot moved by 0.5 mV, and it comes from the late return of the dummies'
  common-mode charge (review C2).

  What is left on residue 2 is a step as phi1 falls, 0.2 ns ahead of lat1 at tt, which then stays. It
  comes as the MDAC2 DAC switches open, and it fits their channel charge left on the half plates, which
  now float while the loop holds the summing node, so the output moves by that charge over the 20 fF
  Cf. It was +12 mV at a +309 mV residue and -3.8 mV at -120 mV (comparator_threshold, tt), so it
  depends on the code. MDAC3 samples on phi1e before the step, so only sub-ADC3 sees it, as a
  code-dependent threshold error. sub3_mode still reads +30.2 mV at ss_cold, and we have not checked how
  much of that is this step. Keeping the DAC switches closed until the next sampling phase as well would
  remove the step, but on psb they would close as phi2 ends, together with the opening input switches
  and with lat2 firing sub-ADC2 on residue 1, so this needs a phase that starts after the sampling phase
  ends. It was not tried.

## Phase generator, bootstrapped switch and bias

- **Capped timestep.** The first phase_timing run took 7 minutes and its measures failed, because a 5 ps
  tran step capped the timestep and `{vdd}` is not visible in `.control`. The bench uses `tran 50p` and
  `.csparam supply_level`.
- **Shadowed vector function.** `let x = max(...)` failed because the PDK defines a two-argument `.func max`
  that hides the vector function. The decks use `vecmax`, and `gt` instead of `>` inside `let`.
- **Slow phase edges.** Phase outputs rose in 0.35 ns, because one power-down header fed both the final
  and the predriver stages. Separate predriver rails, an 800 um header and 96 um final PMOS give
  0.19 ns at tt and 0.45 ns at ss_cold into 0.5 pF (phase_timing).
- **Floating plates at the operating point.** The bootstrap_track operating point failed with every node
  NaN, because MIM plates behind off switches float. The bench, and every whole-converter bench, sets
  `rshunt=1e12`.
- **Bootstrap gate stress.** Vgs of the main device reached 1.48 V at tt, because the bottom plate dipped
  0.28 V below vssa when the top plate shared charge with vg at turn-on. XM2 is now released by a slow local
  inverter. XM7 gate-drain reached 1.57 V at ff_hot, because XM6 opened at turn-off while the bottom plate
  was still falling and stranded vg. XM8 and XM9 now switch on a local phase that falls about 0.4 ns after
  phi. The worst values are now 1.39 V gate-source and 1.41 V gate-drain at ff_hot with a +1 dBFS input
  (bootstrap_track), still above 1.32 V. This stands open with the bootstrap stress bench.
- **Delay node overshoot.** Local delay nodes swung 0.5 V beyond the rails, because a long device at the
  output coupled phi in through its gate. The long device now sits behind a minimum-length switch.
- **Bootstrap bench retyped the circuit.** bootstrap_track copied the switch into its own deck and still
  held the old 4.5 um hold switch on 150 fF. It is replaced by bootstrap_stress, which instances mdac1,
  the hold cell with sub-ADC1 as its load, MDAC2, phase_gen, bias and the ladder, and checks every device
  of the four boosters and the six MDAC1 main devices on each booster in tracking, turn-on, turn-off, off
  and power-down, with pd raised in the middle of a tracking phase. To instance the hold without copying
  it, its two switches and capacitors moved into the sample_hold cell.
- **Stress on the real instances.** The 17-device switch gave 1.55 V gate-source and 1.67 V gate-drain at
  ff_hot (bootstrap_stress, first run, schematic). Inside the switch, XM7 saw 1.51 V gate-drain at the hold
  turn-off: XM2 grounded the bottom plate in about 0.1 ns while the 2 um XM6 and the 2 um pull-down could
  not bring the 27 um gate down as fast, so vg stayed 1.5 V above the plate. The starved delay nodes went
  40 to 70 mV beyond the rails and put 1.38 to 1.40 V on XM12, XM14 and XM17.
- **Attempts on the switch.** These ran on a reduced deck of phase_gen, one hold switch and one MDAC1
  booster with its seven plates (ff_hot, schematic, not kept). Doubling XM2 and tripling the pull-down left
  XM7 at 1.45 V. Releasing XM2 slowly at turn-off while XM6 stayed on dragged the floating bottom plate to
  -0.4 V. Releasing XM2 at turn-on together with phi (no slow release) let the bottom plate dip to -0.38 V
  and gave 1.67 V on XM8. What worked is the reverse order: XM6 opens as soon as phi falls (XM8 and XM9
  on phi itself), a 6 um cascoded pull-down drops vg first, and a weak pull-up on release turns XM2 on
  about 0.14 ns later. The slow release at turn-on is kept, starved by a 16 kohm rppd instead of a long
  device, so no starving node can go beyond a rail. The local delay chain (XM13 to XM17) is gone, and the
  switch holds 11 MOS instead of 17. Inside the cell, no gate then sees more than the phases themselves
  carry (below).
- **Phases beyond the rails.** phi1, phi1b, phi1e and phi1eb swing 44 mV beyond both rails on their edges
  at ff_hot (phase_floor_v, bootstrap_stress), which puts 1.364 V on every device gated by a phase. When
  pd rises while phi1 is high, phi1 and phi1e jump to 1.546 V before they fall (phase_peak_v, ff_hot;
  1.45 V at tt and 1.35 V at ss_cold). These set vgs_max_v at every corner, and they need a change in
  phase_gen.
- **MDAC1 plates above the supply.** When phi2 falls, the MDAC1 summing nodes and bottom plates float,
  and all of them jump by about 0.38 V together, so a plate that sat near 1.1 V reaches 1.5 V with the
  booster's vg at 0 (1.51 V gate-drain on XM1 at ff_hot). In the first cycles, while the MDAC1 output
  common mode is still far from vcm, a plate reaches 1.67 V (plate_peak_v, ff_hot). This sets vgd_max_v
  at ff_hot. It belongs to MDAC1 and is not changed here.
- **Hold still on when lat1 fires.** lat1 crosses half supply within 10 ps of phi1e falling at ff_hot and
  56 ps after it at ss_cold, while the hold device falls below threshold 0.11 ns (ff_hot) to 0.25 ns
  (ss_cold) after phi1e. vg cannot fall before phi1eb rises, so no switch can meet this alone. The faster
  pull-down moved the margin from -0.25 ns to -0.14 ns on the reduced deck at ff_hot. Two lat1 delays were tried in
  a copy of phase_gen on the reduced deck. Eight more 1/2 um pad inverters gave +0.09 ns at ss_cold but
  only +0.02 ns at ff_hot, because the inverters scale with the corner. An rppd of 0.5/4 um into an
  8 um MIM square, followed by two 1/2 um inverters before lat1_b, gave +0.41 ns at ss_cold and +0.16 ns
  at ff_hot, and lat1 still rose 2.14 ns before phi2 at ss_cold (2.79 ns without it), which leaves room
  for the 1.11 ns decision.
- **Tracking match across corners.** With the hold at 27 um on a 28 um capacitor, its boost was 1.22 V
  against 1.07 V for the MDAC1 booster at ff_hot, because the MDAC1 booster feeds seven gates from a
  smaller capacitor. The time constants then drifted apart with the corner (2.6 % apart at ff_hot and 24 % at
  ss_cold, 19 um hold). A 15 um capacitor gives the hold nearly the MDAC1 boost, and
  23 um sets the time constant between the full and half plates. The hold then tracks with 0.037, 0.044
  and 0.065 ns at ff_hot, tt and ss_cold against 0.036, 0.045 and 0.070 ns for the slower MDAC1 plates,
  at most 5.7, 3.7 and 6.7 % apart (tau_mismatch_pct, bootstrap_stress, schematic).
- **Where the stress rows stand.** With the 11-device switch (bootstrap_stress, schematic), vgs_max_v and
  vgd_max_v are 1.54 and 1.67 V at ff_hot, 1.44 V at tt and 1.35 V at ss_cold. At tt and ss_cold every
  state but power-down stays within 1.29 V, and the power-down figure is the phase jump when pd rises.
  At ff_hot the phase edges (1.364 V) and the MDAC1 plates (1.67 V) set the rest. The hold-off margin is
  -0.12, -0.14 and -0.20 ns at ff_hot, tt and ss_cold. All three rows stay open until phase_gen and MDAC1
  change.
- **lat1 after an RC ramp.** lat1's two pad inverters now sit on either side of a 0.5/5 um rppd into an
  8 um MIM square, the delay that the reduced-deck trials above favoured. The hold-off margin became
  +0.23 ns at ff_hot and +0.56 ns at ss_cold (bootstrap_stress, schematic), and hold_off_before_latch is
  met there. lat2 keeps its pads, because sub-ADC2 reads a residue that no switch holds.
- **pd edge on the headers.** The 800 um driver header took pd straight from the pin, so its gate-drain
  charge kicked vddd_gated, and any phase still high, up to 1.546 V at ff_hot. The headers now turn off
  through a 0.5 um inverter from pdb, over about 10 ns. With it and the lat1 ramp, vgs_max_v fell to
  1.374 V at ff_hot and 1.242 V at ss_cold, and vgd_max_v to 1.240 V at ss_cold, which meets both rows
  there (bootstrap_stress, schematic). At ff_hot the phases still overshoot the rail by 36 to 57 mV at
  each falling edge, through the Miller charge of the final drivers, and the MDAC1 plates still reach
  1.674 V (vgd_max_v 1.673 V). A rail reservoir of 40 and 60 um MIM squares in place of 20 um was tried
  on a phase-generator deck with pd rising in phi1 (ff_hot, schematic, not kept): vddd_gated peaked at
  1.387 and 1.361 V against 1.434 V, but the phases still reached 1.356 V, so the reservoir was left
  as it was. The two stress rows stay open at ff_hot with these figures.
- **Operating point after the switch change.** Every small change to the switch made the bench's
  operating point fail at ss_cold with NaN node voltages from the first Newton iteration. `noopiter`,
  which starts from gmin stepping, fixes it in bootstrap_stress. The whole-converter benches were not
  rerun with the new switch. Only the operating point of mdac1_settle at ss_cold was checked, and it
  converged by source stepping.
- **Phase drivers with separate gates.** The final pull-up and pull-down of each phase shared one gate,
  so as it moved, its charge landed on a phase held only through the device that was letting go. In
  phase_timing (0.5 pF loads, schematic) the eight phases went 33 mV above and 32 mV below the rails at
  ff_hot. phase_timing now prints these excursions (above_rail_mv, below_rail_mv). Each final device
  now has a gate of its own, driven by a skewed inverter, so that the device turning on moves first and
  the one holding the phase lets go after it. These versions were tried:
  - Both gates of each complement driven from the two skewed gates of its phase. phase_timing at ff_hot
    gave 6 mV above and 21 mV below the rails, and bootstrap_stress at ff_hot gave vgs_max_v 1.348 V
    against 1.374 V. The two skews added up on the complements, so phi1b rose late, XM7 of the MDAC1
    booster saw 1.44 V gate-drain at turn-off and the hold-off margin fell to +0.16 ns. Not kept.
  - Both gates of each complement driven from the pull-down gate of its phase. phase_timing at ff_hot
    gave 7 mV above and 21 mV below the rails, edges of 0.13 ns (0.12 ns before) and 480 uW into the
    bench loads (398 uW before). At ss_cold the phases go 13 mV above and 17 mV below the rails, the
    slowest edge is 0.45 ns (0.44 ns before), the gaps are 2.52 and 2.50 ns (2.57 and 2.55 ns before)
    and the early phases still come 0.57 and 0.58 ns ahead. The power-down current is unchanged.
    bootstrap_stress at ff_hot gave vgs_max_v 1.352 V with phases between -33 and +12 mV of the rails,
    and the hold-off margin rose to +0.27 ns. Kept.
  - A larger skew, a final NMOS of 50 um instead of 20 um, and slower first edges with the 50 um NMOS,
    each on phase_timing at ff_hot. These reached 4 to 10 mV above and 8 to 19 mV below the rails at 840
    to 1070 uW, and the last left 0.53 ns edges at ss_cold. Slower first edges with less skew gave 12 mV
    above and 28 mV below. Not kept.

  The charge always reaches the rail through a device of finite resistance, so this reduces the excursion
  but cannot remove it. At ff_hot the supply equals the 1.32 V limit, and any excursion beyond a rail
  shows in vgs_max_v.
- **Bottom plate at turn-on.** With the phases closer to the rails, the worst gate-source voltage in
  steady operation at ff_hot is 1.352 V on XM8 of the MDAC1 booster at turn-on: the bottom plate dips
  45 mV below vssa when XM6 connects the boost capacitor to vg, while XM2 still holds it. These two
  runs used the bench started in power-down (below), where the circuit as kept gives 1.352 V
  gate-source and 1.356 V gate-drain. A 16 um XM2 gave 1.346 V gate-source but 1.396 V gate-drain on
  XM3 at turn-off, and a 0.3 um XM8, which starts the boost more slowly, gave 1.354 and 1.357 V
  (bootstrap_stress, ff_hot, schematic). Neither was kept.
- **MDAC1 feedback switches held through the gap.** The feedback switches opened with phi2 together
  with the DAC switches, so the summing nodes and all seven plates of a side floated until phi1, and the
  PMOS halves lifted them by about 0.38 V as phi2b rose. The feedback switches now run on phi1b. They
  close when phi1 ends and open when the next phi1 begins, so the amplifier loop holds the summing nodes
  through the gap and a DAC plate moves by its own switch charge only. vgd_max_v fell from 1.675 to
  1.509 V and plate_peak_v from 1.676 to 1.504 V (bootstrap_stress, ff_hot, schematic). From the fourth
  cycle on, the largest plate-to-gate voltage on an off main device is 1.02 V against 1.29 V before. With
  the new phase drivers as well, vgd_max_v is 1.514 V. mdac1_loop at ss_cold is unchanged (66.5 and
  77.3 deg). mdac1_settle at ss_cold rose from 0.026 to 0.149 mV with this change alone and is 0.117 mV
  with the phase drivers as well, against 2 mV (schematic). Kept.
- **First cycles of bootstrap_stress.** The remaining vgd_max_v comes from the first three cycles. The
  bench starts from an operating point with pd low, which leaves the CMFB sense capacitors without
  their working charge, so the MDAC1 outputs start at the rail and come back to vcm over about 150 ns.
  When phi1 opens the feedback switch with an output at the rail, the feedback plate rises to 1.51 V
  while the booster's vg is still at 0. The converter itself starts in power-down, where the CMFB holds
  its working charge. Starting the bench in power-down and releasing pd 1 ns in gave vgd_max_v 1.356 V
  and vgs_max_v 1.352 V at ff_hot, but the tracking fit then takes in the wake-up cycles, and
  tracking_match read 208 % at ss_cold. The bench keeps its start, because a fit over settled cycles
  only would change the measure of three met rows.
- **Stress rows after these changes.** bootstrap_stress (schematic) gives these figures.

  | Figure | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | vgs_max_v | 1.225 V | 1.165 V | 1.352 V |
  | vgd_max_v | 1.243 V | 1.165 V | 1.514 V |
  | hold_off_margin_ns | +0.41 ns | +0.68 ns | +0.27 ns |
  | tau_mismatch_pct | 5.2 % | 4.5 % | 7.0 % |

  bootstrap_vgs and bootstrap_vgd stay open at ff_hot. adc_sine at tt with both changes gave 55.1 dB
  SNDR, 62.6 dB SFDR and 1.35 mW (schematic, nominal run only, no mismatch samples).
- **Hold switch after the comparator dummies.** Each sub-ADC1 comparator input now presents 11.2 fF, so
  the hold's time constant grew and tracking_match read 11.6 % at ff_hot (hold 40.7 ps against 36.5 ps
  for the full plates). The hold switch went from 23 to 24 um and its boost capacitor from 15 to
  15.3 um, keeping the capacitor ratio of the MDAC1 booster. bootstrap_stress (schematic) then gave
  5.8 % at ff_hot and 7.5 % at ss_cold, 3.1 % at tt. Kept.
- **bootstrap_stress starts in power-down.** The bench started from an operating point with pd low, so
  the CMFB sense capacitors had no working charge, the MDAC1 outputs started at a rail and the plates
  rose to 1.36 V (tt) and 1.50 V (ff_hot) in the first cycles. The converter itself starts in
  power-down. The bench now holds pd high for the first 2 ns, and the tracking fit, which read 208 % at
  ss_cold with that start when it took in the wake-up cycles, uses only the five tracking phases from
  211 ns on. pd rises at 461 ns instead of 361 ns and the run is 100 ns longer. Every time point is
  still judged for stress, the wake-up cycles included. With the pad capacitance and the 24 um hold
  (bootstrap_stress, schematic):

  | Figure | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | vgs_max_v | 1.223 V | 1.186 V | 1.353 V |
  | vgd_max_v | 1.243 V | 1.199 V | 1.356 V |
  | hold_off_margin_ns | +0.40 ns | +0.68 ns | +0.27 ns |
  | tau_mismatch_pct | 4.2 % | 5.4 % | 6.5 % |

  At ff_hot both stress figures are now set by xm8 of an MDAC1 booster at turn-on, where the bottom plate
  dips below vssa (above), and the rows stay open there.
- **Bias current off its target.** The first constant-gm core gave 20 uA and hardly depended on its
  resistor, because a 4/2 um PMOS mirror needed 0.88 V of Vsg and pushed the cascode into triode. An
  8/1 um PMOS mirror, K = 8 and about 21 kohm give 9.8 uA at tt (bias_start). The current spreads from
  6.5 uA at ss_cold to 14.1 uA at ff_hot, as a constant-gm source does.
- **clk_dig window.** clk_dig rose 4.0 ns after phi2 at ss_cold, because gate delays rather than the RC ramp
  set that path. Driving the ramp from the phi2 predriver gives 3.57 ns at ss_cold and 1.85 ns at ff_hot.
  The logic only needs the edge after phi2 rises and well before the next decision, so this costs no
  margin, but it is outside the 2 to 3 ns aimed at.
- **Start-up from leakage.** With the start-up device removed the core still starts from leakage (93 ns at
  tt, 218 ns at ss_cold), so a planted start-up fault must also block the leakage path.
- **bias_start loads (review V1 to V8, lesser findings).** The bench loaded each bias output with one 8/1 um
  diode, while ota1's ibias node carries about 3 pF of mirror gates and the amplifier's own power-down
  pull-up, and it drove pdb from an ideal source. It now holds ota1, ota2 and ota3 as loads, in the
  sampling phase with their outputs reset together, and takes pdb from the top level's inverter (two
  devices of the same size). The bias block's current is read on a supply branch of its own.

  | bias_start (schematic, one run each) | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | settle_ns, worse of release and ramp (limit 300 ns) | 36.1 ns | 27.0 ns | 23.1 ns |
  | ib_ua | 9.85 uA | 6.47 uA | 14.07 uA |

  With the start-up device's gate tied to vssa (the planted fault `bias_startup_gate_tied_low`), the
  core leaves its zero-current state by leakage alone: 90.3 ns at tt and 468 ns at ss_cold after pd
  falls, so bias_startup fails at ss_cold and the fault is caught there. With the gate on pd instead,
  the device drags vbp down in power-down and the core starts in 10.3 ns, so that slip would not be caught
  by this bench, though it drew 227 uA in power-down there (adc_sleep was not run with it). After the supply ramp the
  core had started before the supply reached its final value in every one of these runs.
- **Latch edges against the release of their residues (review V2).** phase_timing now instances the
  whole converter (pearl_adc with a 40 mV DC input, the logic's pin loads on clk_dig and the decisions),
  so every phase line carries its own blocks and wire loads instead of an ideal 0.5 pF. For each latch
  edge it prints how far it comes ahead of the first switch edge that releases what the latch reads, worst over three
  cycles. lat1 reads the sub-ADC1 hold, which tracks again in the next phi1e, and residue 2, which MDAC2
  releases when its next phi2 starts. lat2 reads residues 1 and 3, which MDAC1 and MDAC3 both release
  when the next phi1 starts. A release is taken where the first of the phase lines of that switch group
  (phi, its complement and its early phase) has moved by a tenth of the supply, and a latch edge at half
  supply, because a mid-rail transmission gate starts to open well before its gate line crosses half
  supply. residue_lead_ns (own row residue_held_at_latch, at least 0.2 ns) is the least of them.
  phase_timing, schematic:

  | Figure | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | lat1 ahead of MDAC2's release (sub-ADC3) | 1.24 ns | 1.87 ns | 0.91 ns |
  | lat2 ahead of MDAC1's and MDAC3's release (sub-ADC2, flash) | 1.73 ns | 2.65 ns | 1.26 ns |
  | lat1 ahead of the hold's release (sub-ADC1) | 26.2 ns | 26.8 ns | 25.9 ns |
  | lat1 after phi1e falls | 0.56 ns | 0.97 ns | 0.38 ns |
  | lat2 after phi2e falls | 0.07 ns | 0.20 ns | 0.03 ns |
  | gaps (phi1 to phi2, phi2 to phi1) | 1.58 / 1.58 ns | 2.47 / 2.47 ns | 1.15 / 1.15 ns |
  | early phases ahead of phi1 / phi2 | 0.35 / 0.36 ns | 0.61 / 0.62 ns | 0.23 / 0.24 ns |
  | slowest phase or latch edge (10 to 90 %) | 0.17 ns | 0.36 ns | 0.12 ns |
  | phases beyond the rails, above / below | 12 / 21 mV | 19 / 18 mV | 8 / 25 mV |
  | clk_dig after phi2 rises / falls | 2.40 / 2.82 ns | 3.54 / 3.98 ns | 1.82 / 2.22 ns |

  The bench no longer prints the phase generator's own power-down current and power, because its vddd
  now also feeds the comparator latches. adc_sleep gives the power-down current of the whole converter.
  One corner costs about 5 CPU minutes.

## Stage 1 sampling

MDAC1 takes its sample when the summing-node switches (XMtp, XMtn) open on pse, and sub-ADC1 takes
its own when the hold's bootstrapped switches open after phi1eb rises. Both must see the input at the
same instant, or sub-ADC1 decides on a different input from the one MDAC1 amplifies, and the
difference comes out of the redundancy.

The charge of all seven plates of a side flows through the one summing-node switch, so its
resistance adds R_top times the side's 608 fF to every plate's own time constant. With 2 um at vcmi
this was 644, 1115 and 508 ohm at tt, ss_cold and ff_hot, or 0.39, 0.68 and 0.31 ns, which the hold
(a bootstrapped switch onto 1 pF) did not have. The hold also opens later, because its gate can only
start to fall once phi1eb rises. Together they gave sub1_aperture of 16.1, 28.7 and 12.5 mV against
+-10 mV (comparator_threshold, schematic). bootstrap_stress fitted each time constant on the plate
against vin, so it missed the summing-node term.

The design now works as follows:

- XMtp and XMtn are 16 um, which takes the summing-node term to about an eighth.
- Each hold capacitor returns to vcmi through a 20 um NMOS with its gate at vdda and its bulk at
  vssa (XMrp, XMrn in sample_hold), which stands for the summing-node switch in the hold's charge
  path at that switch's own bias. Once the hold switch is open no current flows, and the return sits
  at vcmi when lat1 fires, so the hold still reads vin against ground. sample_hold has a vcmi pin
  for it.
- The MDAC1 boosters have a 22 um capacitor instead of 16 um, because the drawn vgp carries 64 fF
  of wiring that takes a share of the boost. With 16 um the drawn plates tracked with 0.238 ns at
  ss_cold against the hold's 0.139 ns.
- The half-plate devices are 2.8 um instead of 2 um, because each drawn half plate carries about 70
  fF of wiring beside its 75 fF. With 2 um the drawn half plates tracked with 0.179 ns at ss_cold
  against 0.140 ns for the full plates.
- The MDAC1 boosters pull their gates down through 2 um instead of 6 um (wpull). Their turn-off no
  longer sets an instant, and a fast fall left vg at ground while the top plate still stood at vin
  plus the boost (below).
- bootstrap_stress fits each time constant across its capacitor: an MDAC1 plate less its summing
  node and the hold plate less its return node, both against vin less vcmi. It reads the
  MDAC1 boosters' inner nets under the names of the flat extraction (xmdac1.xbsp_top and so on),
  so `--schematic` does not run it as it stands.
- mdac1 has its layout key in `signoff/pearl_adc.toml`, so every bench that holds it runs on the
  extraction.

The turn-on dip (V4) comes from XM6's current through XM2 as the boost capacitor shares its charge
with vg. XM6 is now 1 um, which halves that current.

### Attempts

The reduced deck below holds phase_gen, bias, the ladder, MDAC1, the hold with sub-ADC1, MDAC2 and
sub-ADC2, and ramps the input at 28 mV/ns through zero at the fourth sampling edge, as
comparator_threshold then did at its ninth (its 24th since the wider searches). Its aperture is the hold at lat1 less a quarter of the
residue. It gave 15.1 mV at tt on the design as it was (16.1 mV in comparator_threshold). The tracking
deck uses the bench's own fit over two tracking phases. Neither deck is kept.

| Change | Figure | Bench, corner, view |
|---|---|---|
| XMtp 16 um | sub1 aperture 4.5 mV (tt), 8.6 mV (ss_cold) | reduced deck, schematic |
| and a 12 um return NMOS in the hold | 7.0 mV (ss_cold) | reduced deck, schematic |
| and 10 um return, 22 um MDAC1 boost capacitor | 6.3 mV (ss_cold) | reduced deck, schematic |
| the same, half-plate devices still 2 um, 2 um XM6 | sub1_aperture 8.11 mV (ss_cold) | comparator_threshold, extracted |
| the same | full, half and hold plates 0.140, 0.179, 0.141 ns (ss_cold) | tracking deck, extracted |
| half-plate devices 2.8 um | 0.143, 0.140, 0.141 ns (ss_cold) | tracking deck, extracted |
| the same | 0.101, 0.088, 0.139 ns (ss_cold) | tracking deck, schematic |
| MDAC1 boost capacitor back to 16 um | 0.238, 0.238, 0.139 ns (ss_cold), 0.087, 0.085, 0.094 ns (ff_hot) | tracking deck, extracted |
| hold returned to vcmi through 21 um at XMtp's bias, 22 um MDAC1 boost capacitor | 0.094, 0.093, 0.091 ns (tt), 0.152, 0.151, 0.140 ns (ss_cold), 0.075, 0.074, 0.074 ns (ff_hot) | bootstrap_stress, extracted |
| the same with a 20 um return | 0.094, 0.093, 0.094 ns (tt), 0.152, 0.151, 0.144 ns (ss_cold), 0.075, 0.074, 0.076 ns (ff_hot) | bootstrap_stress, extracted |

On the turn-on dip, each at ff_hot on the stress deck (the tracking deck with a +1 dBFS tone), with
the worst XM8 gate-source voltage of the MDAC1 and hold boosters and their bottom-plate dips:

| XM6 | XM8 gate-source | Dip | View |
|---|---|---|---|
| 2 um | 1.358 and 1.336 V | 36 and 44 mV | extracted MDAC1 |
| 1 um (kept) | 1.341 and 1.337 V | 27 and 25 mV | schematic |
| 0.6 um | 1.337 and 1.334 V | 17 and 16 mV | schematic |

The 0.6 um device was not kept. At ss_cold vg then rose so slowly that XM2 let go of the bottom
plate before XM7 took it, and the hold's XM8 reached 1.158 V. In every run phi1 and phi1e peaked at
1.326 to 1.328 V at ff_hot, so any device gated by them with a source at vssa sees more than 1.32 V
whatever the booster does. That overshoot comes from phase_gen.

XM3 of the drawn MDAC1 booster saw 1.426, 1.342 and 1.466 V gate-drain at turn-off at tt, ss_cold
and ff_hot (bootstrap_stress, extracted, before the pull-down change), against 1.430 V at ff_hot on
the drawn 16 um booster earlier. A waveform at tt showed vg at ground 0.15 ns after phi1 fell, while
the weak release still held the bottom plate at 0.5 V and the top plate at 1.45 V. These were tried
on the tracking deck (ff_hot, extracted), reading the largest top-to-vg voltage of the MDAC1 booster:

| Change | Top to vg | Kept |
|---|---|---|
| 8 um XM2, 6 um pull-down | 1.475 V | no |
| XM2 scaled with the capacitor to 11 um | 1.486 V | no |
| 2 um pull-down (XM4, XM5) in the MDAC1 boosters | 1.329 V, XM7 gate-drain 1.105 V | yes |

### Figures

Final design, `signoff sim`, no mismatch samples, extracted MDAC1, with the hold returned to vcmi
through 20 um:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| vgs_max_v | 1.224 V | 1.245 V | 1.345 V | at most 1.32 V |
| vgd_max_v | 1.236 V | 1.248 V | 1.344 V | at most 1.32 V |
| hold_off_margin_ns | +0.411 ns | +0.695 ns | +0.275 ns | at least 0 |
| tau_mdac_ns, tau_half_ns | 0.094, 0.093 ns | 0.152, 0.151 ns | 0.075, 0.074 ns | at most 0.5 ns |
| tau_hold_ns | 0.094 ns | 0.144 ns | 0.076 ns | at most 0.5 ns |
| tau_mismatch_pct | 1.0 % | 4.9 % | 3.0 % | at most 10 % |

With the 10 um return to ground, tau_hold_ns was 0.105, 0.141 and 0.094 ns and tau_mismatch_pct
14.2, 7.4 and 28.2 % (13.1, 7.3 and 26.9 % in the last sign-off run), and the other rows were within
1 mV and 1 ps of the figures above (bootstrap_stress, extracted MDAC1). phase_timing at tt on the
new hold (extracted MDAC1) gave residue_lead_ns 1.256 ns against at least 0.2 ns.

These are bootstrap_stress runs. At ff_hot the supply is 1.32 V, so both stress rows allow no
excursion at all beyond a rail on any gate, drain or source of the devices they read.

### Stress at ff_hot

We saved the waveforms of bootstrap_stress at ff_hot (extracted MDAC1) and listed every device and
state above 1.32 V. The worst, 1.3445 V gate-source, is XM9 and XM10 of the hold boosters in the off
state, 0.1 ns before phi1e rises, where phi1e stands 24.4 mV below vssa. phase_floor_v (-32.7 mV) is
phi1eb as pd rises at 461.3 ns, not phi1e. Four separate causes put devices above 1.32 V:

- Each phase driver's final gates move first and pass their swing to the phase through their
  gate-drain capacitance, while the device still holding the phase has not let go. This takes phi1,
  phi1b, phi1e and phi1eb 22 to 27 mV below vssa ahead of each rising edge and 8 to 11 mV above vdda
  ahead of each falling edge, and up to 33 mV at the pd edge. The bench's supplies are ideal, so no
  supply wiring takes part.
- The drawn MDAC1 couples pse to pab with 31 fF and pa to pab with 72 fF. In the converter and in
  the bench pse is phi1e and pab is phi2b, so phi1e falls 12 mV below vssa as phi2b falls at the
  start of phi2, and phi2b goes 42 mV beyond either rail. The extraction also gives ps 41 fF to ibias
  and 43 fF to voutp against 5 fF to voutn.
- At turn-on the MDAC1 booster's bottom plate dips 21 mV below vssa as XM6 shares the boost
  capacitor's charge with vg through XM2, while phi1 stands 3 mV above vdda. XM8 then sees 1.344 V
  gate-source, as the hold's XM9 does.
- release rises 20 mV above vdda as phi rises, which puts 1.342 V on XM2 of the MDAC1 boosters.

The first cause can be neutralized in phase_gen. Each phase took a MIM capacitor from the node that
drives its final gates (phi1e_a for phi1e, phi1e_ngate for phi1eb and so on), which moves the other
way at the same instant. On a bootstrap_stress deck cut at 180 ns (ff_hot, extracted MDAC1, phase 1
only, not kept) the worst excursions below vssa were:

| Capacitor | phi1 | phi1b | phi1e | phi1eb |
|---|---|---|---|---|
| none | -21.8 mV | -23.2 mV | -24.4 mV | -27.4 mV |
| 10 fF | -18.4 mV | -18.4 mV | -20.5 mV | -22.4 mV |
| 20 fF | -15.3 mV | -14.2 mV | -17.5 mV | -18.7 mV |
| 50 fF | -8.7 mV | -2.4 mV | -11.9 mV | -6.5 mV |
| 80 fF | -4.2 mV | -0.4 mV | -11.8 mV | -0.5 mV |

From 50 fF on, phi1e is set by the MDAC1 coupling to pab. With 100 fF (8 um squares) on all eight
phases, bootstrap_stress gave:

| Figure | tt | ff_hot |
|---|---|---|
| vgs_max_v | 1.241 V (hold XM4, tracking) | 1.342 V (MDAC1 XM8, turn-on) |
| vgd_max_v | 1.241 V | 1.340 V |
| phase_floor_v, phase_peak_v | -9.4 mV, +2.7 mV from the rails | -11.9 mV, +2.1 mV from the rails |
| hold_off_margin_ns | +0.205 ns | +0.147 ns |
| tau_mismatch_pct | 2.0 % | 1.0 % |

These runs had the 21 um return. The capacitors load the predrivers and delay every phase edge by 0.1
to 0.2 ns, but not lat1, so the hold-off margin fell by 0.13 to 0.21 ns. vgs_max_v at ff_hot fell by
only 2 mV, because the bottom-plate dip now sets it, and the figure at tt rose by 17 mV. The
capacitors were not kept. The rows stay open. The coupling to pab needs an MDAC1 layout that keeps
pse away from pab, and the bottom-plate dip needs a booster change that the sizing attempts under
"Bottom plate at turn-on" (Phase generator, bootstrapped switch and bias) did not find.

comparator_threshold at ss_cold on the extracted MDAC1, with the sampling network as above but the
MDAC1 boosters still on the 6 um pull-down, which opens only after the summing-node switches:

| Figure | ss_cold | Before (schematic) | Limit |
|---|---|---|---|
| sub1_aperture_mv | 7.43 mV | 28.71 mV | +-10 mV |
| sub1_kick_mv | 6.45 mV | -23.66 mV | +-10 mV |
| sub1_cm_mv | 5.18 mV | 19.35 mV | +-6 mV |
| sub1_error_mv | 16.31 mV | 4.33 mV | +-16 mV |
| sub1_band_low_mv | 19.13 mV | 14.94 mV | +-16 mV |
| sub1_band_high_mv | -6.47 mV | -10.00 mV | +-16 mV |

sub1_error_mv now misses by 0.3 mV because the aperture and the kick add. Before, the -23.7 mV kick
cancelled most of the 28.7 mV aperture.

In the same run the sub-ADC2 rows moved: sub2_mode -34.5 mV and sub2_cm 45.8 mV against -1.7 and 2.4
mV on the schematic. These read MDAC1's output common mode at the sub-ADC2 latch, and we have not
separated the drawn MDAC1 from the changes here. mdac1_loop at ss_cold on the extracted MDAC1, before
the half-plate and pull-down changes, gave 62.1 degrees differential and 72.9 degrees common mode.

tracking_match missed at tt and ff_hot with the return to ground (14.2 and 28.2 % above). The hold
was 7 % faster than the plates at ss_cold and 12 and 26 % slower at tt and ff_hot, so its time
constant moved less over the corners. A DC deck of single devices on the kit's corner models (not
kept) gave the on-resistance of each part of the two paths:

| Device | tt | ss_cold | ff_hot |
|---|---|---|---|
| 16 um summing-node switch, gate at vdd, source at vdd/4 | 65 ohm | 101 ohm | 55 ohm |
| 10 um return to ground, gate at vdd | 60 ohm | 69 ohm | 62 ohm |
| 4 um booster main device, source at 0.6 V, 0.86 vdd above it | 241 ohm | 359 ohm | 209 ohm |

The summing-node switch and the booster's main device both move by about 50 % between tt and
ss_cold, because their overdrive is small against the threshold. The return to ground moved by
15 %, since with the full supply on its gate its mobility sets most of the change. The return device now
sits at the summing-node switch's bias, with its source at vcmi, so every part of the hold's path
moves with the corner as the matching part of MDAC1's path does. The hold's 24 um switch was left as
it was, which leaves the hold's instant and the hold-off margin where they were, and the return's
width centres the hold on the plates over the three corners. With 21 um the hold was faster at every
corner (2.7, 7.8 and 0.4 % at tt, ss_cold and ff_hot), so 20 um was kept. A 26 um return, scaled
from XMtp by the capacitor alone, would have needed a narrower hold switch and a new boost capacitor.

vcmi now also carries the charge of the two hold capacitors, and the held voltage follows vcmi
until the comparators decide. vcmi falls as the summing-node switches and the hold switches open, so
the hold's common mode at the latch is lower than with the return to ground. On a bootstrap_stress
deck cut at 180 ns (ff_hot, extracted MDAC1, not kept), between 0.3 ns before phi1e falls and 0.1 ns
before lat1 rises, vcmi fell by 15.2 mV against 9.5 mV with the return to ground, and the hold's
common mode by 39.3 mV against 28.5 mV. comparator_threshold at tt (extracted MDAC1) on the design
before and after the change gave:

| Figure | Return to ground | Return to vcmi, 20 um | Limit |
|---|---|---|---|
| sub1_mode_mv | -23.5 mV | -32.0 mV | |
| sub1_error_mv | +1.4 mV | +11.3 mV | +-16 mV |
| sub1_aperture_mv | +3.6 mV | +3.9 mV | +-10 mV |
| sub1_kick_mv | -27.6 mV | -6.5 mV | +-10 mV |
| sub1_cm_mv | +30.3 mV | +20.9 mV | +-6 mV |
| sub1_band_low_mv | +17.1 mV | +13.3 mV | +-16 mV |
| sub1_band_high_mv | -6.0 mV | +1.6 mV | +-16 mV |

The hold's instant still lines up with MDAC1's. The 8.4 mV lower common mode moved sub1_error_mv by
10 mV, which stays within its row at tt. The kick and common-mode split is fitted over all four
families, and its common-mode slope went from -0.41 to -0.21 %/mV, so the split moved in every family
(flash_cm_mv +18.5 to +9.5 mV, sub2_cm_mv +50.5 to +25.9 mV) while the modes of the other families
stayed within 0.1 mV. comparator_threshold was not run at ss_cold or ff_hot. The 2 pF on vcmi also
slows its wake-up (10 mV lower over 100 to 150 ns on the same deck), but adc_wake at tt gave 235.1 ns
against at most 300 ns (extracted MDAC1), the figure of the last sign-off run.

The layout with these devices is 733.1 by 240.6 um, and `signoff run signoff/mdac1.toml -j 2` passed
DRC, LVS, the planted fault and both settling rows on it. No edit of layout/mdac1.py was needed,
because no device was added to MDAC1 or the bootstrap switch.

Not run on the final design: comparator_threshold at tt and ff_hot, mdac1_loop at tt and ff_hot,
the schematic view of every bench, and adc_sine.

## Whole converter

- **Transient cost.** The first whole-converter run (1,221 MOS, before the bootstrap switch grew to 17) took 65 s a conversion at tt, four times the
  15 s budget. The cost is in device evaluation (86 % of the time, about 10 us a PSP evaluation) at 4.3
  Newton iterations a timepoint. XSPICE lowers the truncation tolerance to 1 when d_cosim is present:
  `xtrtol=7` restores the default and gave 43 s. The trapezoidal method instead of Gear gave about 32 %
  fewer iterations. Looser abstol and vntol gave little, and a larger chgtol was refused because it
  relaxes the charge accuracy that a switched-capacitor circuit depends on.
- **Operating point of the whole converter.** The first operating points needed source stepping, and the
  mdac1_settle one failed outright, because the MIM plates behind open switches and the CMFB sense nodes
  float at DC. `rshunt=1e12` gives every node a 1 Tohm path: the operating point then converged by dynamic
  gmin stepping in 13 s.
- **Step limit and d_cosim.** A 2 ns step limit cut the timepoints, but ngspice rejected steps after the
  Icarus shim had advanced, and the shim stopped with "time reversal" errors, so the first cut kept a
  0.1 ns limit (32 to 35 s a conversion). With the limit at 2 ns and the logic's output delay also at
  2 ns, a run stopped with "Timestep too small" 2.07 ns after a clock edge (KLU, tt, at 357 ns, repeatable).
  d_cosim schedules an output at its input time plus the delay, so an input at the start of a full 2 ns
  step put the output a rounding error after the step's end. The same deck with a 2.5 ns delay passed that
  instant. The logic's output delay is now 3 ns against the 2 ns limit.
- **Timestep too small with Sparse 1.3.** With the delay fixed, runs on the default solver still stopped
  at or near a clock edge (tt: 2.705 us, 3.055 us and, with `xmu=0.45`, 1.907 us, each repeatable), with
  every step size down to the minimum failing to converge in 100 iterations. The same deck without any
  XSPICE element passed 2.715 us, and the bridges alone, without the logic, stopped at 907.5 ns in a
  shortened deck. Neither the bridge delay (1 or 50 ps) nor the d_cosim queue (128 or 4,096 events)
  changed that stop, while KLU passed it. Loading the bridged nodes with the logic's pin capacitance moved
  the stop but did not remove it. After the comparator, amplifier and bootstrap changes, KLU stopped the
  same way (tt at 1.807 us, ff_hot at 1.355 us), and so did Gear (ff_hot, 1.155 us) and a 10 aF node
  shunt (ff_hot, 1.205 us). With `cshunt=1e-16`, 0.1 fF from every node to ground, both of those decks
  passed the instants where they had stopped, but the full ff_hot run with it stopped at 2.355 us. The
  cause inside the simulator was not found: ngspice names no node ("cause unrecorded"). The d_cosim
  benches therefore keep the 0.1 ns limit, Sparse 1.3 and trap, with which no run of the first cut
  stopped, and the cost target of 15 s a conversion stands unmet.
- **Cost a conversion.** With the 2 ns limit, the RC early offsets in the phase generator and KLU, 72
  conversions and the operating point at tt took 1,342 s of CPU (83,422 Newton iterations, 14,340
  accepted and 4,442 rejected timepoints), about 18.6 s a conversion and 1,160 iterations, against the
  first cut's 45 s and 1,942 iterations. That figure was taken on the 8-core machine with six other
  simulations running. About 150 of the 175 accepted timepoints a conversion fall in the 5 to 10 ns
  after each clock edge. Gear instead of trap took 1.5 times the CPU on 24 conversions (618 s against
  416 s). These figures are for the 2 ns limit, which the d_cosim benches do not use (above).
  mdac1_settle now holds stage 1 and its next stage only, at a 1 ns limit.
- **Slow common-mode start.** From the operating point the MDAC1 output common mode starts near 0.08 V and
  reaches 0.6 V only after about 400 ns (diagnostic run at tt), because the CMFB sense node has no DC level
  and the refresh capacitor moves it by a fifth of the error each cycle. adc_sine discards its first
  8 conversions for this. A sense node held at its level through power-down is the known cure, and it is
  also what the 300 ns wake-up stretch needs.

- **Second run after reset with d_cosim.** adc_wake first ran the settled reference and the wake-up as two
  transients in one deck, with `alterparam` and `reset` between them. The second transient hung without
  using CPU after its operating point: the Icarus shim does not restart. The settled reference is now a
  second converter with its own sources in the same transient, and its code comes from its raw decisions.
- **Step limit found at the code outputs.** With the present circuit a 2 ns limit stopped adc_sine at tt
  at 1.8075 us, 2.5 ns after a clock edge ("Timestep too small", 2.5e-21 s step), repeatably. The same
  deck without the dac_bridge that turned the code into analog bits passed that instant, as did the deck
  without any XSPICE element, and the full 72 conversions at tt without the bridge ran through at 2 ns
  (54.18 dB). At ss_cold and ff_hot the 2 ns deck with the bridge ran through too. The code now stays
  on the logic's event nodes and the deck dumps it with `eprvcd`, so no analog node follows the logic.
  Full runs with the bridge still in place (adc_sine, schematic, CPU seconds for 72 conversions on the
  8-core machine with about eight other simulations running):

  | Step limit | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | 2 ns | stopped at 1.8075 us | 1,347 s, 51.97 dB | 1,464 s, 53.43 dB |
  | 1 ns | not run | not run | 1,513 s, 53.85 dB |
  | 0.5 ns | 1,361 s, 53.95 dB | 1,442 s, 52.53 dB | 1,599 s, 54.14 dB |

  The 0.5 ns limit costs about a tenth more than 2 ns. Between the two limits at ss_cold only 7 of the
  64 codes differ, each by 1 LSB, and that moves SNDR by 0.6 dB, so the spread in the table is that of a
  64-point record with codes near their transitions, not a settling error of the integration. adc_sine
  and adc_wake now run at 0.5 ns without the bridge (0.1 ns before, about 45 s a conversion).
- **Wake-up against its own steady state.** The settled reference converter doubled the cost of
  adc_wake. The wake-up time is now taken against the mean of the same converter's last eight codes,
  0.8 to 1.2 us after release, which must still lie within 4 LSB of the ideal code. The record ends at
  1.405 us instead of 1.805 us. At tt it gave 185.1 ns, as the two-converter deck did (adc_wake,
  schematic, 0.5 ns limit, 31,174 Newton iterations against about 80,000 for one 72-conversion run).

- **Cost after the merge.** In the sign-off run of CI, adc_sine at tt took 93,656 Newton iterations
  and 1,180 CPU seconds for 72 conversions and the operating point (1,301 iterations and 16.4 s a
  conversion, eight simulations on the 8-core machine), and the models configuration about 202
  core-minutes in all. The README gives each bench.
- **Runs that stopped on the merged circuit.** After the comparator dummies, the split phase drivers and
  the resized ota1 came together, three runs gave no figure (schematic, 0.5 ns limit on the
  whole-converter decks):
  - adc_sine at tt stopped with "Timestep too small" at 1.8572 us, 2.2 ns after a falling clock edge, on
    the circuit without the dummies. With the dummies the same corner ran through (54.84 dB), so the
    step limit alone does not remove these stops.
  - The second mismatch sample found no operating point: "Too many analog/event-driven solution
    alternations", with the adc_bridge outputs of several comparators named, after 28 operating-point
    attempts. A band between the bridge thresholds (0.45 and 0.55 V instead of both at 0.5 V) gave the
    same 28 attempts and the same stop (trial, not kept), so the decisions do not rest at the
    threshold. The comparators' latches are bistable at the operating point, and each analog pass
    settles them differently, which the event pass then reports as a change.
  - mdac1_settle at ss_cold stopped 33 ns in on refp_l, the node between the reference source's 20 ohm
    and its 1 nH bond wire, which has no capacitance. With 1 pF of pad capacitance on refp_l and refn_l
    the same run finished (0.023 mV). That change reaches every whole-converter deck and is not kept
    until all of them are run again.
- **One analog pass for the operating point.** ngspice's `noopalter` option takes the analog operating
  point once and then lets the event pass run, instead of alternating until no event output changes.
  The second mismatch sample at tt, run with it from the deck of the CI run, converged (gmin and source
  stepping failed, the transient operating point passed) and gave 53.29 dB SNDR and 63.7 dB SFDR at
  1.55 mW (adc_sine, schematic, 94,676 Newton iterations and 1,240 CPU seconds for 72 conversions and
  the operating point on the loaded 8-core machine). The first latch edge sets every decision, so the
  alternation added nothing but the stop. adc_sine and adc_wake now carry the option.
- **Second mismatch sample stopped again.** With the charge return on lat1 and the 24 um hold, the same
  sample stopped with "Timestep too small" at 157.42 ns, 2.4 ns after a rising clock edge, naming no node
  (adc_sine, tt, sample 2, schematic). Runs of its deck cut at 170 ns (about 90 CPU seconds each):

  | Change | Result |
  |---|---|
  | none | stopped at 157.42 ns |
  | logic output delay 2.9 ns instead of 3 ns | stopped at the same instant |
  | d_cosim removed, bridges kept | stopped at the same instant |
  | bridge delays 5 ps or 0.5 ns instead of 50 ps | stopped at the same instant |
  | bridge thresholds 0.45 and 0.55 V | stopped at the same instant |
  | no XSPICE element at all (operating point without the event pass) | passed |
  | KLU | operating point failed |
  | Gear | passed |
  | reltol 5e-4 | passed |
  | 0.1 fF from every node to ground (cshunt=1e-16) | passed |

  The bridges' parameters do not matter, so the stop is not an event landing a rounding error after a
  step. With cshunt=1e-16 in the whole set of runs, the first mismatch sample, which had run through
  without it, stopped the same way at 1.0073 us, 2.3 ns after a rising clock edge, and minbreak=1e-15
  did not move that stop.
- **Phase edges inside one step.** A run with every node saved up to the stop showed that the last
  accepted step (157.25 to 157.42 ns, 0.17 ns) took the phase generator's phi1 and phi1e predrivers
  through their whole edges, about 1 V each. After a clock edge's breakpoint the step starts at 20 ps
  and doubles with each accepted point, so about 2.4 ns later, where phi1 and phi2 rise at tt, it is
  back at 0.2 ns, and Newton then failed at every step size, even with 400 iterations a point
  (itl4=400, same stop). Gear and the damped trapezoidal rule (xmu=0.49) passed that instant, but the
  whole set of runs with xmu=0.49 stopped the same way in three of six adc_sine runs (tt at 2.157 us,
  the second and third mismatch samples at 657 and 207 ns, each 2.2 to 2.5 ns after a rising clock
  edge). Runs of the two failing decks cut just past their stops (Newton iterations for the first 170
  and 215 ns):

  | Change | Sample 2, 170 ns | Sample 3 with xmu, 215 ns |
  |---|---|---|
  | none | stopped | stopped |
  | step limit 0.25 ns | 5,155 | 6,693 |
  | xtrtol=3 | 6,075 | 7,729 |
  | breakpoints 2.0 to 3.4 ns after each clock edge, every 0.2 ns | 4,625 | 6,115 |
  | breakpoints 1.6 to 4.6 ns after each clock edge, every 0.3 ns | 4,966 | 6,390 |

  A limit of 0.25 ns still allows the 0.17 ns step that stopped, so it only moved the problem. The
  whole-converter decks now carry an unloaded source whose corners put breakpoints every 0.3 ns from 1.6
  to 4.6 ns after each clock edge, which spans phi1 and phi2 rising from ff_hot (1.85 ns) to ss_cold
  (3.8 ns). noopalter stays, and xmu and cshunt are not kept. With the breakpoints, every adc_sine and
  adc_wake run at the three corners and on the three mismatch samples ran through (schematic): SNDR
  54.01, 54.15 and 54.66 dB at tt, ss_cold and ff_hot, and 54.14, 52.33 and 53.68 dB on the samples, so
  sndr_mismatch is met. adc_sine at tt took 103,045 Newton iterations and 1,155 CPU seconds for 72
  conversions and the operating point (eight simulations on the 8-core machine), against 93,656 and
  1,180 before the breakpoints and the charge return.
- **Cost on an idle core.** The adc_sine deck at tt was cut at 505 ns and at 1,705 ns and both ran with
  nothing else on the 8-core machine. The 24 conversions between them took 33,574 Newton iterations and
  406.8 CPU seconds, 1,399 iterations and 17.0 s a conversion, against the 15 s of the plan. The
  operating point and the first ten conversions took 194 s.
- **Pad capacitance kept.** The bench sources now carry 1 pF on refp_l and refn_l for the package pin and
  board trace ahead of each bond wire. mdac1_settle at ss_cold then gives 0.023 mV (schematic). The
  first bootstrap_stress run with it read 1.360 V gate-drain at tt against 1.243 V before, on xm1 of the
  MDAC1 booster at turn-on, because the MDAC1 plates reached 1.357 V in the first cycles after the
  bench's operating point (see the bench start below), and the same figure came back with the hold
  switch as it was. The whole-converter decks take it through the CI run.

## SNDR at tt (sndr_tt, at least 52 dB)

- **Attempt 1: 36.3 dB** (adc_sine, tt, schematic; SFDR 42.4 dB, 1.07 mW). The code errors of up to 5 LSB
  came from residues over their range. A diagnostic run at tt showed sub-ADC thresholds far off: sub-ADC1
  read its 150 fF hold capacitor 11 % low, because six comparators kick it, and sub-ADC2 missed the
  +312.5 mV threshold with 118 mV of overdrive. The comparators pull the MDAC output common mode down by
  40 to 80 mV while they integrate, the ladder taps on 1 pF barely move, and the two-pair StrongARM then
  scales its threshold (the mechanism of review finding D5, with a kickback instead of a CMFB error). MDAC1
  itself was within 2.6 mV rms of its ideal residue once its sampling instant was taken 0.5 ns before the
  phi1e crossing.
- **Attempt 2** (not run as a whole conversion). The sub-ADC1 hold capacitors went to 1 pF, with the
  bootstrap main device scaled to 27 um to keep R_on C equal to that of the MDAC1 plates. The comparator
  input devices went from 2.7/0.3 um to 1.35/0.6 um, the same area, to halve Cgd. A diagnostic run at tt
  showed sub-ADC1 decisions consistent with the hold voltages, but stage 2 still chose the lower level
  beside several thresholds. A kickback bench (six comparators on 1.7 kohm and 300 fF, thresholds on 1 pF)
  put the +312.5 mV threshold at +354 mV with 0.6/1.35 um inputs and +366 mV with 1.35/0.6 um.
- **Attempt 3.** Each comparator input gets about 2.5 fF of cap_cmim to the comparator clock, which returns
  the charge that the falling integrating nodes take through Cgd. On the kickback bench the +312.5 mV
  threshold lands at +322 mV at tt, +307 mV at ss_cold and +327 mV at ff_hot. The decision time for 2 mV
  at ss_cold went from 0.94 ns to 1.11 ns with the longer input devices (comparator_decide), above the
  1 ns aimed at. adc_sine then gave 53.8 dB at tt, 52.9 dB at ss_cold and 49.3 dB at ff_hot, and
  54.0, 51.7 and 51.8 dB on the three mismatch samples at tt (one sign-off run, schematic). sndr_tt is met.

## SNDR at ff_hot (sndr_corners, at least 51 dB)

- **Attempt 3 above: 49.3 dB.** The 64 codes at ff_hot sit within 1.3 LSB of a fitted sine (0.55 LSB
  rms, against 0.33 LSB at tt), so no stage overran its redundancy. The error is spread over every
  code. The differential loop gain is lowest at ff_hot (48 to 51 dB in mdac1_loop to mdac3_loop), which
  leaves about 0.4 % of interstage gain error, and the comparator thresholds move most there
  (+327 mV for +312.5 mV on the kickback bench). Neither is confirmed as the cause yet, and no further
  attempt was made. The row stood in `signoff/pending` with that figure.
- **After the threshold, amplifier and bootstrap changes: 53.7 dB** (adc_sine, ff_hot, schematic,
  sign-off run of the last CI; 53.6 dB at tt and 53.9 dB at ss_cold). The run now logs each stage's
  input, decisions and residue, and no stage overran its redundancy at any corner (stageN_overrange = 0).
  The worst implied threshold errors at ff_hot were 16.6 mV in stage 1 and 10.6 mV in stage 3, against
  the 62.5 mV redundancy. No such log was taken of the circuit before the changes, so which stage
  overran at 49.3 dB is not recorded. sndr_corners is met. The residue errors that the log prints
  (55 to 105 mV in stage 1) take the input from the sub-ADC1 hold after its comparators have kicked it,
  so they overstate MDAC1's own error; `make transfer` gives each MDAC's transfer from held inputs.
- **Mismatch samples: 51.4, 52.1 and 50.1 dB** (adc_sine, tt, three fixed-seed samples, same run). On the
  third sample stage 3 overran once, with an implied threshold error of 114 mV, which is the offset and
  kickback of the outer comparators (comparator_threshold) meeting the sample's own offsets.
  sndr_mismatch stood open with this figure.
- **With the kick-cancelling dummies: 54.2, 53.4 and 54.3 dB** on the same three samples (adc_sine, tt,
  schematic, before the resized ota1 and the split phase drivers). Stage 3 overran once, on the second
  sample. sndr_mismatch is met there (comparator section above).

## MDAC1 layout

`make layout` runs `layout/mdac1.py`, which reads the MDAC1 netlist with its includes at run time,
flattens it, has KLayout draw each distinct device from the SG13_dev PCells (`layout/pcells.py`, one
PCell at a time) and places and wires them with gdstk into `build/layout/mdac1.gds`. Every W, L and ng
comes from the netlist, so a change in the amplifier or the bootstrap switch needs no edit unless it adds
a device that the floorplan lists by name. `doc/mdac1_layout.png` is drawn from that GDS by
`layout/render.py`.

The floorplan has two rows of devices on either side of a channel of Metal4 tracks, one track a net, and
the capacitor array on top:

- The lower row holds the bootstrapped switches, the six half-plate sampling devices beside each booster
  that drives their gates, and the amplifier core with all its capacitors and resistors, the CMFB
  switches on the sense side and the sense node's power-down hold. Its terminals rise to the tracks on
  Metal3.
- The upper row is turned over and holds the feedback gates, the DAC switches, the output-side CMFB
  switches, the top-plate switches, the amplifier bias and the output reset. Its terminals come down to
  the channel edge on Metal3 and cross the channel on Metal5, so they never meet the lower row's columns. It holds no capacitor, because the
  array's Metal5 drops pass over it, and its slots move sideways to stay clear of those drops.
- Each row is mirror-symmetric. Devices pair up by name (one p for an n) and size, the p device goes
  left, its twin is drawn as the mirror image on the right, and shared devices sit in the middle.
  Within the amplifier the CMFB sense parts are innermost, and the two sense-side switches of each
  refresh capacitor sit on either side of it, so the sense node and the refresh plates stay short.
- Tracks are ordered by the share of a net's terminals in each row, twins side by side. The summing
  nodes, and the CMFB sense node with both refresh plates, run between vssa shield tracks. Where one
  of them comes down from the upper row, a vssa line runs beside its Metal5 drop on each side that has
  no column of its own.
- In each MOS slot the columns run drain, source, bulk, gate from the left, so the bulk column stands
  between a switch's clock and its drain and source.

The array is 8 by 5 cells at a 15 um pitch. Each side has a 3 by 3 block with Cf in the centre and the
two halves of each DAC slice on opposite sides of it, so every slice has the centroid of Cf. The n block
mirrors the p block about the centre line. The top plates of a block are joined on TopMetal1 by eight
links, four from Cf and two into every half, and the two free corners of each block hold dummies. These
and a ring of 22 dummies around both blocks have both plates on vssa. Bottom plates leave on Metal4
under the array and drop to the channel on Metal5. Each summing node leaves its block on TopMetal1
across the gap between slices 3 and 5 and drops to its track on Metal5 along the centre line, with a
vssa line on each side that runs from the top row of the ring down to the channel's summing tracks.

Only vssa taps the substrate (one tap beside every NMOS and resistor). vddd and vssd are unused inside
MDAC1, so each has a short labelled track of its own with nothing attached, which LVS matches to the
unconnected ports of the schematic. Every port is labelled on its Metal4 track in the top cell.

### Failures met

- **Metal1 area (M1.d).** The drain via landings on the 0.3 um fingers of the bootstrap timing devices
  were 0.29 by 0.29 um, 0.084 um^2 against 0.09. The landings are now 0.29 by 0.35 um.
- **Metal3 spacing and merged vias (M3.b, M3.e, V3.a).** When the upper row also came down on Metal3,
  its columns met those of the lower row inside the channel. The upper row now crosses on Metal5.
- **No room for a drop.** Placing the array's drops between the upper row's columns failed where four
  columns of one slot left no gap. The drops are now fixed first and the upper row keeps clear of them.
- **Residue ringing and offset, first extraction.** With one 1,222 um row and tracks in name order,
  mdac1_step gave 10.8 mV at tt (extracted). Twin nets ran side by side over the whole row (xp to xn
  23 fF, voutp to voutn 27 fF), and the summing nodes coupled 15.8 and 20.7 fF to pse, which left a
  -51 mV differential offset on the residue. Two mirror-symmetric rows, tracks ordered by row and
  shielded summing nodes brought each summing node to 67 fF, with 5.9 fF to pse on both sides.
- **Output common mode too low, second extraction.** The next layout gave 2.33 mV at tt, with the
  full-scale residue 8 % low. A diagnostic run showed the output common mode at 0.23 V in the stretched
  phase (0.50 V on the schematic), so r1n clipped at 15 mV. The CMFB sense node (cms with cmg) carried
  180 fF of wiring against two 34 fF sense capacitors, because the sense capacitors sat at the two ends
  of the amplifier, and the refresh plates coupled 8 to 14 fF to ps and pa against 17 fF refresh
  capacitors. The common mode therefore converged more slowly, and to a lower level. Mirror-symmetric
  amplifier halves with the sense parts innermost gave cms 82 fF and cmg 14 fF, and then 0.072 mV at
  tt and 0.43 mV at ss_cold (extracted). Shields and the column order then took the refresh plates'
  coupling to the clocks down to 1.8 fF each.
- **Operating point at ss_cold.** On the final layout the operating point of mdac1_step failed at
  ss_cold for the first input in every stepping method (dynamic and true gmin, source stepping, then
  the transient fallback), while the later inputs converged. With `rshunt=1e9` instead of 1e12 it
  converges by dynamic gmin stepping in 10 s. The summing nodes leak equally through the shunt, so the
  error is common mode, and the loop benches already hold those nodes with 1 Gohm.
- **Output common mode low at the sub-ADC2 latch.** With mdac1's layout key, comparator_threshold read
  MDAC1's output common mode 39.2 mV below vcm at the sub-ADC2 latch (sub2_mode, tt and ff_hot,
  extracted), against 6.6 mV below on the schematic. A diagnostic deck (MDAC1 with the phase generator,
  bias, ladder, MDAC2 and sub-ADC2, both stage codes 0, 100 mV input, wake-up from power-down at 5 ns)
  read the output common mode and cms 0.1 ns before each lat2 edge, as comparator_threshold does. On
  the extracted MDAC1 it settled 38.7 mV below vcm at 560 ns and stayed there from period to period,
  with cms within 2.2 mV of the schematic's. The CM loop was not slow. It settled at the wrong level.
  - Cause. A refresh plate (ris, rin) is reset to vssa in ps and joined to cms in pa, so in the steady
    state it carries the same charge at the end of both phases. Its coupling C to a line that stands
    at another level at those two instants therefore moves the voltage across the sense capacitors,
    and the output common mode, by C times the step over the 38 fF refresh capacitor, about 30 mV per
    fF of clock. Each plate had 0.83 fF to psb and 0.58 fF to pa, which rise into pa, against 0.12 to
    0.16 fF to ps and 0.08 fF to pab, which fall. The plates came down from their switches in the upper
    row on Metal5, and the psb and pa drops of the neighbouring switches ran 4 um beside them with
    nothing between.
  - Schematic tests (diagnostic deck, tt). Those eight couplings added to ota1 put the output common
    mode 42.7 mV below vcm at 560 ns, against 7.35 mV on the plain schematic. The wiring to vssa added
    instead (109 fF on cms, 36 fF on each plate, 9 fF from cms to each plate) gave 7.19 mV below vcm,
    so the capacitance on the sense node does not move the level.
  - vssa lines beside the upper row's Metal5 drops of the shielded nets, on every side without a
    column: the plates kept 0.14 fF to pa and 0.09 fF to psb, and comparator_threshold gave sub2_mode
    -5.46 mV at tt (extracted). The same lines beside the summing drops from the top-plate switches took
    sump and sumn from 0.84 to 0.08 fF to ps. Each plate gained 15 fF to vssa.
  - The sense-side switches (XSaps, XSsps and their twins) moved into the lower row on either side of
    their refresh capacitor, and the sense node's hold XHs into the middle of that row. Each plate then
    carries 18 fF of wiring instead of 52 fF, cms 62 fF instead of 138 fF, and the upper row no longer
    holds any of these nets. With XSaps innermost, the ps column of XSsps crossed the plate's track
    (0.127 fF to ps, 0.059 fF to pa), and comparator_threshold gave sub2_mode -1.52 mV at tt and +7.58
    mV at ff_hot (extracted). In the diagnostic deck the output common mode settled 0.77 mV below vcm
    at tt, against 6.95 mV on the schematic after 1.5 us.
  - With XSsps innermost, the pa column of XSaps crosses the plate's track instead (0.127 fF to pa,
    0.059 fF to ps), and the diagnostic deck gives 4.71 mV below vcm after 1 us at tt, 2.2 mV from the
    schematic. This is the present layout (table below).
  - The diagnostic deck also put the present wiring of the sense node, the plates and cmg on the
    schematic (tt). It settled 5.45 mV below vcm, 1.5 mV above the plain schematic, and 150 to 260 fF
    on ps, psb, pa and pab (their extracted wiring) moved the schematic by 0.3 mV. The extracted MDAC1
    with XSaps innermost sits a further 4.7 mV higher, which neither explains. The pa crossing of the
    present order takes about 2 mV of it back. Its source was not found.
  - A track order that kept the CMFB group above the other lower-row nets restored vgp and vinp to
    their earlier wiring (63 and 77 fF) but left voutp with 186 fF against 150 fF on voutn. It was
    only extracted, not simulated, and was not kept.

| sub2_mode, comparator_threshold (limit 3 mV) | tt | ff_hot |
|---|---|---|
| Schematic | -6.6 mV (last CI run) | -3.44 mV |
| First drawn layout, extracted (last CI run) | -39.2 mV | -39.2 mV |
| vssa lines beside the drops, extracted | -5.46 mV | not run |
| Sense-side switches in the lower row, XSaps innermost, extracted | -1.52 mV | +7.58 mV |
| Present layout, extracted | -5.55 mV | +3.17 mV |

The extracted output common mode is 1.0 mV from the schematic's at tt and 6.6 mV at ff_hot, so the
3 mV aimed at is met at tt only. ss_cold has no comparator_threshold figure (the script stopped there in
the last CI run, and it was not run again). In the diagnostic deck at ss_cold the present layout reads
12.3 mV below vcm at 561 ns against 9.45 mV on the schematic, and its common mode was still rising,
because the extracted MDAC1 woke one period later. On the present layout the other sub-ADC2 rows read
-0.50, -2.89, +3.50 and -0.10 mV at tt (sub2_threshold, sub2_kick, sub2_cm, sub2_aperture, extracted),
and -5.20, -2.24 and -0.02 mV at ff_hot for sub2_threshold, sub2_cm and sub2_aperture. sub2_kick gave no
figure at ff_hot, on the schematic as well. The schematic at ff_hot gives +10.18 and +2.23 mV for
sub2_threshold and sub2_cm.

mdac1_loop gives 65.3 and 72.5 degrees (differential and common mode) at tt and 62.1 and 70.2 degrees
at ss_cold on the present layout (extracted), against 65.4 and 75.5 degrees at tt on the first drawn
layout. The common-mode crossover rose from 23 to 29 MHz at tt, because the sense node carries less
wiring. mdac1_settle gives 0.136 mV at tt and 0.609 mV at ss_cold (0.54 mV on the first drawn layout,
last CI run), and mdac1_step 0.193 mV at ss_cold (extracted, limit 2 mV for both).

The present layout is 763.7 by 240.6 um (mdac1.area_um2 183,730), 30.6 um wider than before because
the lower row holds five more devices. It passed DRC and LVS in `signoff run signoff/mdac1.toml --only
drc,lvs`.

| Wiring, present layout | Before | Present |
|---|---|---|
| CMFB sense node cms, link cmg | 138, 15 fF | 71, 24 fF |
| Refresh plates ris, rin | 52, 51 fF | 18, 19 fF |
| Refresh plate to pa, psb, ps, pab | 0.58, 0.83, 0.12, 0.08 fF | 0.127, 0, 0.059, 0 fF |
| Summing nodes sump, sumn | 103.5, 103.1 fF | 109.5, 109.0 fF |
| Bootstrapped gates vgp, vgn | 63, 62 fF | 74, 69 fF |
| Inputs vinp, vinn | 77, 76 fF | 86, 84 fF |
| Amplifier outputs voutp, voutn | 168, 156 fF | 170, 158 fF |
| Total (wiring_fF) | 4,955 fF | 4,903 fF |

The bootstrapped gates and the inputs gained 7 to 11 fF, most likely because the CMFB group now takes
the lowest tracks and the other lower-row nets moved up by seven. The boost capacitor was matched to
64 fF on vgp (Stage 1 sampling), and bootstrap_stress has not been run on this layout.

The CMFB of ota1 stays sensitive to the wiring of its refresh plates, at about 30 mV for each fF that
couples them to a clock. With 76 fF sense and 38 fF refresh capacitors, the error of the output common
mode falls by about a third each period after wake-up on both the schematic and the extraction
(diagnostic deck, tt), so comparator_threshold still reads it 1 to 2 mV short of its final value at
its sub-ADC2 samples. Larger refresh capacitors would cut both effects. They load the outputs in pa
and were not tried.

### Figures


The first complete layout (644.3 by 196.9 um, before the amplifiers' replica bias) passed DRC (KLayout
deck, zero errors), LVS (Magic and netgen, unique match), the planted fault and the settling row in one
`signoff run signoff/mdac1.toml -j 2`.
Settling comes from mdac1_step on the extracted netlist (capacitance only) with MDAC2, sub-ADC2, the
bias block and the phase generator as schematics, and no mismatch.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settling error at 20 ns, mdac1_step (limit 2 mV) | 0.375 mV | 0.659 mV | 0.212 mV |

| Figure | Value |
|---|---|
| Size | 644.3 by 196.9 um (126,879 um^2) |
| Wiring capacitance (wiring_fF) | 4,085 fF |
| Summing nodes sump, sumn | 74.4, 77.4 fF |
| CMFB sense node cms, link cmg | 99 fF, 14 fF |
| Amplifier outputs voutp, voutn | 97, 107 fF |

The same bench on the schematic gave 0.024 mV at tt (`signoff sim ... --schematic`, run with the
earlier 1 Tohm shunt). The extracted residue has a slow tail of 0.1 to 0.4 mV between 25 and 40 ns into
the phase that the schematic does not show, and that tail sets the extracted figures.

The layout before the array change below (721.1 by 240.6 um, 173,483 um^2) passed DRC (KLayout deck,
zero errors), LVS (Magic and netgen) and the planted fault, and met the settling row at every corner,
all in one `signoff run signoff/mdac1.toml`:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settling error at 20 ns, mdac1_step (limit 2 mV) | 0.019 mV | 0.024 mV | 0.012 mV |
| Residue for the +0.49 V input (0.46 V ideal) | 0.462 V | 0.462 V | 0.462 V |

| Figure | Value |
|---|---|
| Wiring capacitance (wiring_fF) | 4,902 fF |
| Summing nodes sump, sumn | 93.5, 93.0 fF |
| CMFB sense node cms, link cmg | 134 fF, 15 fF |
| Amplifier outputs voutp, voutn | 162, 155 fF |
| Bootstrapped gates vgp, vgn | 64, 63 fF |

The present layout has the same size. In one `signoff run signoff/mdac1.toml -j 1` it passed DRC,
LVS and the settling row, with 0.131 to 0.514 mV at the three corners (worst at ss_cold, extracted),
and 4,929 fF of wiring. The planted fault of that run no longer applied to the changed array script,
so it was redrawn (the upper inner dummy's top plate left off its vssa bar) and caught in a run with
`--only faults`. The summing nodes now carry 100.5 and 100.1 fF of wiring.

- **Drawn settling at ss_cold.** After the amplifiers gained their replica bias, the layout grew from 644
  to 737 um and mdac1_step gave 2.76 mV at ss_cold against 2 mV (0.19 mV at tt, 0.06 mV at ff_hot,
  extracted, sign-off run of the last CI, and 2.76 mV again in our own run at ss_cold). The first sink
  trim after that change put 3.998 um on each finger, which the PCell drew with merged Via1 and Via2
  (V1.a, V2.a, M3.c1), so the sizing tool keeps every finger on the 10 nm grid. On the extracted netlist
  the loop crossed over at 46 MHz with 57.3 degrees at ss_cold (mdac1_loop). Attempts:
  - vssa shields on both sides of the voutp and voutn tracks: 57.2 degrees and 45.9 MHz (mdac1_loop,
    ss_cold, extracted). The coupling between the outputs fell only from 34 to 22 fF, because most of it
    lies outside the channel. Not kept.
  - ota1 resized by the sizing tool for the extracted wiring (see Amplifiers and sizing tool): 62.4
    degrees and 55.0 MHz (mdac1_loop, ss_cold, extracted), and 0.155 mV (mdac1_step, ss_cold,
    extracted). Kept, but its full-scale residue settled to a wrong value (next note).
  - the half-plate sampling devices moved into the lower row beside their booster: 0.024 mV at ss_cold,
    with the residue at its right value (figures above). Kept. The row is met.
- **Full-scale residue too large, extracted.** At ss_cold the drawn MDAC1 settled to 0.676 V for the
  +0.49 V input, against 0.46 V ideal and 0.462 V on the schematic, and to 0.589 V after the amplifier
  change. mdac1_step compares each input with its own final value, so its row did not see this. A run
  saving every node showed the half plates 35 to 65 mV above vinp at the end of sampling, with the
  bootstrapped gate vgp at 1.35 to 1.42 V against 1.76 V on the schematic. vgp ran from the booster at
  the end of the lower row across the channel to the six half-plate devices at the end of the upper row
  and carried 122 fF of wiring, which takes its share of the boost capacitor's charge. With the half-plate
  devices beside the booster, vgp carries 64 fF and vinp 76 fF instead of 132 fF, and the residue for
  +0.49 V is 0.462 V at ss_cold (mdac1_step, extracted).
- **Extracted MDAC1 in the models configuration.** With mdac1 given its layout in
  `signoff/pearl_adc.toml`, mdac1_loop meets both margins at every corner (see Amplifiers and sizing
  tool) and mdac1_settle gives 0.091 mV at ss_cold (extracted). bootstrap_stress runs on the flat
  extraction once it reads the boosters' inner nets as `xmdac1.xbsp_top` and so on, because a net n of
  instance x is named x_n there. tracking_match then misses at every corner, with 62.8, 74.0 and 54.4 %
  at tt, ss_cold and ff_hot against 10 % (bootstrap_stress, extracted), where the schematic gives 6.5 %
  at ss_cold. At ss_cold the full and half plates track with 0.185 and 0.251 ns against the hold's
  0.065 ns (0.064 and 0.070 ns on the schematic). The wiring on vgp takes its share of the boost, and
  each plate carries 67 to 73 fF of wiring beside its 75 or 150 fF. bootstrap_vgd moves to 1.342 V at
  tt and 1.430 V at ff_hot (1.294 and 1.675 V on the schematic, sign-off run of the last CI). The
  layout key was kept out of `signoff/pearl_adc.toml` for that reason. It is now in, with the boost
  capacitor, the half-plate devices and the hold matched to the drawn plates (Stage 1 sampling). The
  tracking figures above come from the layout before the array change below and were not run again.
- **Layout key.** mdac1 now takes its layout in `signoff/pearl_adc.toml` through a `[[cell]]` entry
  with the GDS path. A `[library]` layout would name that GDS for every listed cell, and signoff then
  stops because the GDS holds no phase_gen.
- **Top-level wire loads with the drawn MDAC1.** The top level keeps its estimated loads on vinp, vinn,
  r1p and r1n. They stand for the routing between the pins, the hold and MDAC1, and from MDAC1 to MDAC2
  and sub-ADC2, which lies outside the drawn block. The extraction covers only the wiring inside MDAC1,
  so the two do not count the same wire twice.

### Capacitor ratio

The summing node's coupling to a bottom plate adds to that capacitor, so each half must carry exactly
half of Cf's coupling for the drawn ratio to equal the schematic's. On the first extracted netlist Cf's
bottom plate had 1.48 fF to sump, while the six halves had 1.06, 2.16, 1.51, 0.69, 2.43 and 0.59 fF
(b5n and b2n 3.11 and 1.64 fF on the other side). That is 8.44 fF against the 4.44 fF that keeps the
ratio, and it put the halves 0.9 % up against Cf. mdac_transfer gave a stage 1 gain error of +1.61 %
and a DAC step error of +0.97 % at tt, and +2.43 % and +1.24 % at ff_hot (extracted), against +0.61 %
and -0.10 % on the schematic at tt. Magic extractions of the array alone and of the two rows with the
channel, each with net labels added, placed the excess:

- Each summing node left its block from an inner dummy and dropped to the channel on Metal5 14.3 um
  from the centre line. Over about 90 um it ran 3.8 um from the drop of slice 5 and 5.2 um from that
  of slice 2, and in the channel it crossed their tracks (0.5 to 1.5 fF to those slices).
- The inner dummies had their bottom plates on the summing node, and the drops of slices 3 and 5 ran
  under one of them on Metal4 (about 0.8 fF each).
- A TopMetal1 link adds about 0.23 fF where it crosses a plate's edge. Cf had four links, slices 1 and
  2 three each, and slices 3 to 6 one each.

The array was changed as follows (`layout/mdac1.py`):

- The inner dummies have both plates on vssa and are tied to the ring beside them.
- Cf links to slices 1 to 4, and slices 1 and 3 link to 5 and slices 2 and 4 to 6. Every half
  therefore has two links and Cf four.
- Each summing node leaves on TopMetal1 across the gap between slices 3 and 5 and drops on Metal5 2 um
  from the centre line, inside every plate drop, so it crosses no plate track. vssa lines 0.9 um
  outside it and on the centre line run from the top row of the ring down to the summing tracks, and
  the bottom row of the ring is left open where the drops pass.

The extraction then gives 0.86, 0.73, 0.77, 0.83, 0.84 and 0.73 fF to the halves and 1.45 fF to Cf,
the same on both sides, which leaves 0.39 fF of excess (0.07 % of the ratio). A first version had a
vssa line on each side of each drop and gave the same plate coupling with 89.5 fF on each summing node
instead of 80.7 fF. The summing node had 65.5 fF to vssa before, so its share of the feedback factor
falls by about 2 %.

| Stage 1 figure, mdac_transfer | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain error, first layout, extracted (earlier runs, 2 ns step limit) | +1.61 % | not run | +2.43 % |
| Gain error, present layout, extracted | +0.645 % | -0.413 % | +1.301 % |
| Gain error, schematic | +0.517 % | -0.631 % | +1.608 % |
| DAC step error, first layout, extracted (earlier runs, 2 ns step limit) | +0.97 % | not run | +1.24 % |
| DAC step error, present layout, extracted | -0.173 % | +0.054 % | +0.048 % |
| DAC step error, schematic | -0.127 % | -0.097 % | -0.031 % |

The present figures come from `signoff sim benches/design.toml mdac_transfer` with `--samples 0`,
one corner a run. The bench now carries the breakpoints of adc_sine and a 0.5 ns step limit, because
the extracted run at tt with a 2 ns limit and no breakpoints stopped with "Timestep too small" on refp_l
at 1.282 us. With it the schematic at ff_hot, which had stopped at 1.355 us on refp_l with the old
step control, ran through. With the old step control the schematic gave +0.61 % and -0.10 % at tt.

The DAC step agrees with the schematic within 0.2 % at every corner (-0.05, +0.15 and +0.08 % at tt,
ss_cold and ff_hot). The gain agrees at tt (+0.13 %) and misses at ss_cold (+0.22 %) and ff_hot
(-0.31 %). The ratio moves both figures alike, so the part of the gain difference beyond the DAC step
difference is in the input term: +0.17, +0.07 and -0.39 % at tt, ss_cold and ff_hot. It changes sign
with the corner, which points to the input sampling (the bootstrapped switches and the plate wiring behind
them, review finding V1) rather than to the array. Per code at ff_hot, the extracted residue falls
about 3.9 mV per volt of input against the schematic's (0.1 % of the gain), and the codes' mean
residues scatter by about 1 mV, which the fit across codes turns into the rest. Part of that scatter is
the remaining coupling spread between the halves (0.73 to 0.86 fF). No further layout attempt was made.

### Converter on the drawn MDAC1

adc_sine at tt gave 52.02 dB on the first layout and 54.27 dB on the present one (`signoff sim` with
`--samples 0`, extracted MDAC1, other blocks schematic), against 54.01 dB on the schematic in the last
CI run. The loss
was the ratio. Fitted against a sine, the first layout's 64 codes carried an error that rose with the
part of each code below stage 1 (0.0064 LSB per LSB, about 0.4 LSB across a stage 1 segment), and its
codes lay 0.404 LSB rms from the sine. On the present layout that slope is -0.0003 LSB per LSB and the
codes lie 0.312 LSB rms from the sine. ss_cold and ff_hot were not run on the present layout.

The stage trace of those runs also explains the stage 3 and flash figures of the landed run (92 mV,
-6.4 % and 226 mV at tt, schematic). They were wrong instants in the trace, not errors of the back end:

- adc_sine skipped to four periods before the record's first code and applied that one bound to every
  stage's latch. A code comes 2.08 periods after its stage 1 latch, so the flash figure took in samples
  latched up to three periods before the record, still in the common-mode start. The 297 mV flash
  figure of the first-layout run came from the sample latched at 131 ns. Stage 1 now starts at its
  first latch after the instant 2.5 periods before the first code, and every later stage at its first
  latch after the previous stage's first.
- The stage 3 transfer took r2 at lat1, 0.56 ns after MDAC3 had sampled it on the falling phi1e. By
  lat1 MDAC2's feedback has opened with phi1 (review finding V2) and r2 has moved, by up to 22 and
  37 mV in the two runs (7.6 and 8.8 mV rms). The MDAC2 and MDAC3 transfers now take their input at
  the sampling edge nearest each latch. The threshold figures still read the input at the latch, where
  the comparators see it.

With both changes the first-layout run reads 4.6 mV, +0.32 % and 7.2 mV for the stage 3 residue error,
the stage 3 gain error and the flash threshold error, and the present-layout run 4.9 mV, +0.29 % and
6.2 mV. The stage 1 figures of adc_sine (+3.8 % gain and +3.2 % DAC step on the present layout) are
taken against the sub-ADC1 hold at lat1, which samples at another instant (review finding V1), so they
are not MDAC1's transfer, and mdac_transfer gives that.

### Sign-off run on the drawn MDAC1

The CI run on e4e94f6 was the first sign-off run with mdac1's layout key and with the stage 1 sampling,
MDAC2 and MDAC3 feedback and array changes together. Its findings, all in `signoff/pending`:

- adc_sine gave 53.68, 52.66 and 54.94 dB at tt, ss_cold and ff_hot (extracted MDAC1), so sndr_tt and
  sndr_corners are met. Mismatch sample 1 gave 49.86 dB against 51, with a stage-2 implied threshold
  error of 80.8 mV and five over-range residues in stages 2 and 3 (samples 2 and 3: 54.23 and 54.42 dB).
- comparator_threshold read MDAC1's output common mode 39.2 mV below vcm at the sub-ADC2 latch at tt
  and ff_hot, against 6.6 mV on the schematic, and sub2_cm of +50.5 mV at tt. The model bench's block
  runs saw the same offset (mdac1_mode_v -32 mV at tt). It is the likeliest cause of the mismatch
  sample's stage-2 errors. Its cause was the refresh plates' coupling to the clocks (Failures met,
  Output common mode low at the sub-ADC2 latch).
- Several threshold searches of comparator_threshold did not bracket their trip points at tt and
  ff_hot (sub2 and flash above or below both evaluations, sub3 below its single evaluation, the cell's
  own trip at ff_hot), so those figures are now left out and their rows fail. At ss_cold the script
  stopped on a flash evaluation whose latch difference changed sign while regenerating, so no figure
  exists there.
- The model bench stopped at ss_cold: its MDAC1 static-transfer deck on the extracted netlist left a
  residue 311.2 mV off the fitted transfer. adc_sine and mdac1_settle ran the same netlist at ss_cold
  without trouble. The block deck's ideal phase sources (review V7) are suspected and were not changed.
- The planted Miller-capacitor fault is caught again (mdac1_pm_diff on the extracted MDAC1, 62.2
  degrees at ss_cold unpatched), so its pending row was removed. All five planted faults of the models
  configuration are caught.
- The run took 90 minutes of wall time, and adc_sine's analysis time at tt nearly tripled for the same
  Newton iterations (README, CPU).

The next CI run, on 96e37d7, held the shielded CMFB refresh plates, the hold's return to vcmi, the wider
threshold searches and the model decks on the phase generator. Its verdicts were `SIGNOFF OPEN` for
the models configuration, with every failing item in `signoff/pending`, and `SIGNOFF PASS` for the drawn
MDAC1.

- adc_sine gave 54.12, 53.25 and 55.04 dB at tt, ss_cold and ff_hot and 54.29, 52.86 and 54.30 dB on
  the mismatch samples, so every SNDR row is met on the extracted MDAC1.
- sub2_mode was -4.2, -6.2 and +1.4 mV, and the sub-ADC2 error within 3.8 mV at every corner.
- tracking_match was 1.8, 7.9 and 1.4 %, and sub1_aperture 4.0, 7.2 and 3.5 mV, both met.
- The model bench gave a figure at every corner (53.83, 53.24 and 53.53 dB with its noise estimate),
  and model_agreement_db was 1.16 dB.
- All six planted faults were caught.
- The threshold rows of sub-ADC3 and the flash, the split rows of sub-ADC1 and sub-ADC2, the stress
  rows at ff_hot and the comparator cell rows stay open with their figures in `signoff/pending`.
- The run took 88 minutes of wall time and 494 minutes of user CPU on an otherwise idle machine.

A run of comparator_threshold on the merged tree before that CI run read flash_mode -78.9 mV at tt and
sub3_mode -67.3 mV at ss_cold. Both came from single evaluations in the first periods after power-down,
where a residue happened to pass near the threshold while the MDAC common modes still settled. The
script now takes each comparator's evaluations only from the sample periods that the deck sets for it,
which gave -13.6 and +29.1 mV from the same record, and a test plants such an evaluation.

## Residue against the ideal transfer

mdac1_settle and mdac1_step print, beside the settling error, the final residue's distance from four
times the input less the DAC level (ideal_error_mv). The level is counted from the stage 1 decisions
that the deck writes at the start of the amplification phase: the real sub-ADC1 in mdac1_settle, the
bench's own sources in mdac1_step. Taken from the ideal thresholds instead, a comparator that trips a
few millivolts early at the 0.06 V input would read as a 500 mV error. A drawn MDAC1 whose bootstrapped
gate was loaded by its wiring once settled to 0.589 V instead of 0.46 V while its settling row passed,
which is why the figure is printed. It is 2.8 to 3.9 mV (schematic and extracted), set by the finite
loop gain, and no row judges it.

## Crossed corners

`make crossed` runs each block's shortest bench at six corners beyond the three locked ones
(`benches/crossed.toml`): ss at -20 C and 1.32 V, ff at 85 C and 1.08 V, ss at -20 C with fast
passives, ff at 85 C with slow passives, sf at -20 C and 1.08 V, and fs at 85 C and 1.32 V. It is run by
hand, not in CI. The last run was `make crossed JOBS=2` on c08da86, with MDAC1 extracted in mdac1_settle,
mdac1_loop and bootstrap_stress and every other block as schematic. The sampling network and the MDAC1
common-mode changes described after it were not run at the crossed corners.

| Bench | Worst crossed corner | Figure | Status |
|---|---|---|---|
| bias_start | ss at 1.32 V | 36.9 ns | met (300 ns) |
| mdac1_loop, differential / common mode | ss with fast passives | 58.3 / 70.0 deg | **missed** (60 deg) |
| mdac2_loop, differential / common mode | ss with fast passives | 62.5 / 75.0 deg | met |
| mdac3_loop, differential / common mode | ss with fast passives | 61.8 / 74.3 deg | met |
| mdac1_settle | ss with fast passives | 0.96 mV | met (2 mV) |
| mdac1_settle | ss at 1.32 V | no figure | **stopped**: "Timestep too small" at 182 ns, node refp_l |
| comparator_decide | ss with fast passives | 1.098 ns | missed (1 ns), as at ss_cold |
| bootstrap_stress, gate-source / gate-drain | ss at 1.32 V | 1.359 / 1.371 V | missed (1.32 V), as at ff_hot |
| bootstrap_stress, gate-source / gate-drain | ff with slow passives | 1.344 / 1.344 V | missed |
| bootstrap_stress, gate-source / gate-drain | fs at 1.32 V | 1.343 / 1.347 V | missed |
| bootstrap_stress, hold off before lat1 | ff at 1.08 V | +0.337 ns | met |
| bootstrap_stress, tracking match | ff with slow passives | 35.3 % | **missed** (10 %), 26.9 % at ff_hot |

- The drawn MDAC1 loses 4 degrees of differential margin at ss with fast passives against the earlier
  schematic run (62.6 degrees). Smaller capacitors there raise the crossover to 63 MHz while the slow
  devices keep the second pole low. The locked corners keep 62.2 degrees or more (ss_cold, extracted).
- mdac1_settle at ss and 1.32 V stopped at the 1 nH reference pin model while the DAC switches moved,
  the same node where mdac_transfer stopped at ff_hot on the schematic. No figure exists there.
- Every corner at 1.32 V misses the stress rows, because the gates already swing the full supply and
  any overshoot of the phases goes beyond the 1.32 V limit. At 1.08 V the same bench gives 1.10 V
  gate-source and 1.12 V gate-drain.
- The tracking match widens with fast devices and slow passives, because the hold's ground return and
  MDAC1's summing-node switch see different gate drive (see Stage 1 sampling).
- comparator_decide misses at ss with fast passives by the same margin as at ss_cold, since the
  passives barely load the latch.

## Logic

pearl_correct is checked in Icarus Verilog by one testbench around the real-number model and by a reset
test, both built from source by `tb/run.sh` (command bench logic). The stock OpenROAD flow places and
routes it by `flow/run.sh` (command bench flow). Neither bench has corners: the logic runs as logic and
real numbers, and the flow times its own slow and fast corners.

### Testbench

Two instances of pearl_correct run side by side in `tb/pearl_correct_tb.sv`:

- The direct instance reads thermometer words that the bench changes at the falling edge of its own
  20 MHz clk_dig, which is held low while pd is high, as the phase generator holds it. A reference adds the stage 1 level of two edges before, the stage 2 and stage 3
  levels of one edge before and the flash level of the same edge (64, 16, 4 and 1 per level, each level
  the count of ones of its word, and zero before pd is released). The words sweep every level of each
  stage with the others held mid-scale, move one stage alone for one cycle, sit at both ends of the
  range, and then take 300 cycles of random words, most of them with bubbles, and about 300 cycles of
  random levels.
- The model instance is the one inside pearl_adc_model at its ideal parameters. Each input is held for
  one clk_dig cycle and lies up to 0.3 LSB from the centre of a code, so the expected code is
  floor((vin + 0.5) x 512), held to 0 and 511, two clk_dig edges later. Every code from 0 to 511 is
  converted twice in shuffled order, so each output mixes stages of different samples when one stage
  is read at the wrong edge. Ten inputs beyond full scale (0.51 to 1.0 V of either sign) must give 0 or 511.
- On each path pd is asserted and released twice in the middle of a cycle. `tb/wake_check.sv` checks
  every nanosecond that code and valid are 0 while pd is high, and requires valid low after each of
  the first 20 clk_dig edges after pd falls and high from the 21st, the first edge after which 20
  whole cycles have passed.
- Every level of every stage must reach the logic on both paths. Levels 0 and 6 of stages 2 and 3 occur
  only beyond full scale.

The reset test (`tb/pearl_correct_reset_tb.sv`) raises pd from X and then from Z, with every other input
X and then Z, clocks in power-down, and releases pd with the data still X. It counts each output bit
that is not 0 or 1 while pd is high, after the release, and three edges after the data becomes known.
valid is also checked at each of 25 edges with X data. The same test runs on the RTL and on the kit's
gates from Yosys with the kit's Verilog cell models, and reset_unknowns is the sum.

| Figure | Limit | Result |
|---|---|---|
| failures | 0 | 0 (1,124 codes checked on the direct path, 1,086 on the model path) |
| reset_unknowns | 0 | 0 (RTL and gates) |

Both figures come from the logic bench at tt with `rtl/pearl_adc_model.sv` at ideal parameters, and
its first two versions gave the same figures. Without that file the bench stops at compilation and gives no figure. With the
planted fault (stage 3 one edge late) the same bench gave failures = 1363. The bench was also run by
hand against twelve mutants of pearl_correct, and each failed on both paths:

| Mutant | failures | reset_unknowns |
|---|---|---|
| stage 1, 2 or 3 read one edge early | 1,330 to 1,401 | 0 |
| stage 1, 2 or flash read one edge late | 1,305 to 1,403 | 0, 12 where the extra register has no reset |
| stages 2 and 3 swapped | 1,811 | 0 |
| wake count of 19 or 21 cycles | 4 or 6 | 0 |
| valid not reset | 527 | 2 |
| code not reset | 412 | 18 |
| top flash comparator dropped | 216 | 0 |

### Flow

`flow/run.sh` runs ORFS for ihp-sg13g2 in `build/flow` from `flow/config.mk` and `flow/constraint.sdc`,
with two cores for OpenROAD. The settings for the tool traps of the stock flow are:

- CORNERS slow and fast with the kit's Liberty files, and a hold margin of 0.1 ns.
- CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100, because Liberty limits every net to a fanout of 8.
- Tracks at 0.48 um across and 0.42 um up on Metal1 to Metal5 (`flow/tracks.tcl`) and a layer
  adjustment of 0.3 (`flow/fastroute.tcl`).
- Fill with sg13g2_fill_1 and sg13g2_fill_2 only.

The SDC sets clk_dig to 50 ns with 0.2 ns setup and 0.05 ns hold uncertainty, and derates every cell
and net delay by 5 % early and late. Sub-ADC1 and sub-ADC3 latch at the end of phi1, and clk_dig rises
at least 1.85 ns after phi2 starts (ff_hot, see the clk_dig window above), so their words may settle as
late as 1.5 ns before the edge. pd is held to the same budget, because the first clk_dig edge after its
release comes through the same lag. The sub-ADC2 and flash words settle half a cycle earlier, 25 ns
before the edge. No input is taken to change sooner than 1 ns after an edge. Outputs are due 10 ns
after the edge and held 0 ns, into 10 fF.

The stock final report gives only the worst slack over both corners, so `flow/corner_report.tcl` runs
as the flow's POST_FINAL_REPORT_TCL, after its own extraction, and writes each corner's worst setup and
hold slack to `6_finish_corners.rpt`. `pearl/flow_report.py` reads that report and checks its setup
figure against the stock `6_finish.rpt`. It reads the derate from the flow's `6_final.sdc`, and the
routing violations from the detailed router's DRC report, which must agree with the router's log,
plus the antenna violations of the log. A missing report or an unread line stops the script.

| Figure | Limit | Result |
|---|---|---|
| setup_slack_slow_ns | 0 or more | 0.169 |
| hold_slack_slow_ns | 0 or more | 0.380 |
| setup_slack_fast_ns | 0 or more | 0.865 |
| hold_slack_fast_ns | 0 or more | 0.127 |
| derate_pct | 5 or more | 5 |
| route_violations | 0 | 0 |

The worst setup path runs from stage1[5] through the count of ones into level1_d1 at the slow corner.
The design has 27 flip-flops and 65 buffers from timing repair in 3,890 um^2 at 30 % utilisation.
`doc/pearl_correct_layout.png` is drawn from the routed GDS by `flow/layout_png.py` (`make flow-png`),
with the top cell's routing and power grid only. The flow's `make lvs` fails as installed and is not
called, and neither KLayout DRC nor the sign-off timing checks were run on the routed block.

### Cost

| Bench | CPU |
|---|---|
| logic | 2.3 s (Yosys and three Icarus runs) |
| flow | 118 s (user 98 s, system 20 s) |

### Failures met

- **vvp crash.** Icarus 13 compiled the bench, and vvp then stopped with a segmentation fault at time 0.
  A `real` declared with an initial value inside an automatic task or function causes it. Those
  variables are now declared and then assigned.
- **No reset at time 0.** With pd declared high from the start, no edge reached the registers and
  every output stayed X. The bench now raises pd 1 ns after start.
- **Wrapped input offset.** `$urandom % 61 - 30` is unsigned, so every draw below 30 wrapped to about
  2^32 and put the input far beyond full scale, where a stand-in for the model still gave 511. One code
  failed at the end of the run, where the bench stopped noting inputs while the model went on
  converting. The offset is now cast to int, and each input's code is noted at every clk_dig edge.
- **Input window too wide.** The first SDC gave every input the same window, 1 to 20 ns after
  clk_dig, and the flow met every row with 27.687 ns setup slack at slow (flow bench). That window is
  wrong for the sub-ADC1 and sub-ADC3 words and for pd, which can settle within about 2 ns of the
  edge. With the budgets above the same flow gives 0.169 ns, still met, and this SDC is kept.
- **No slack by corner.** This OpenROAD's `report_worst_slack` takes no corner, so the corner report
  uses `sta::worst_slack_scene` and `report_checks -scenes`.
- **Fault check by signoff.** `signoff run --only faults` starts with a whole run of the specification
  on the clean copy (adc_sine, mdac1_settle and the rest), so it was stopped after about a minute
  (about 140 s of ngspice CPU). The fault was checked by hand with the logic bench as above.
## Model

The real-number model, `rtl/pearl_adc_model.sv`, follows the converter stage by stage. MDAC1 and
sub-ADC1 take the input at clk falling plus the sample delay. Each MDAC adds its input-referred noise to
its sample, forms gain v + cubic v^3 - DAC step (level) + offset from its own sub-ADC's thermometer word,
and settles from zero with its slew rate and time constant for the amplification time. The next stage
and its sub-ADC take that value at the end of the phase, and the flash reads the MDAC3 residue. Every
comparator has its own threshold. The four words drive `pearl_correct` itself, so the alignment and the
latency of the code are the converter's. The model reads its parameters from a file of `name value`
lines (`+params=`), and takes `+seed=` and `+noise=`. Without a file it is ideal.

The model bench (`model` in `signoff/pearl_adc.toml`, `pearl/model.py` and `pearl/model_bench.py`)
runs short block decks at its corner, writes the parameter file and keeps a copy in
`build/model/params_CORNER.txt`, then runs the model twice in Icarus. The decks include the netlist
that signoff passes and the levels above it from `circuit/`.

| Deck | Circuit | Parameters |
|---|---|---|
| model_phases | phase generator, 0.5 pF on each phase line as in phase_timing | edges of every phase, amplification time |
| model_mdac1 to 3 | MDAC with its next stage (MDAC and sub-ADC, or the flash), bias, ladder and references, all clocked by the phase generator with 0.5 pF on each phase line; eight warm-up cycles from power-down and ten inputs with set decisions | gain, cubic term, DAC step and offset by least squares; slew rate and time constant from the steps over 0.35 V; output common mode at the handover |
| model_mdac1, one more cycle | input on a 28 mV/ns ramp through zero at the phi1e crossing | sampling instant |
| model_noise1 to 3 | the amplification-phase network of the loop benches without probes, `.noise` from 10 kHz to 10 GHz (no KLU); one unit and one half capacitor alone at 1 MHz | output noise, capacitance of the sampling array |
| model_thresholds | the two outer comparators of each family on a staircase from -30 to +96 mV outwards in 6 mV steps, clocked by the phase generator; sub-ADC1 through the sample-and-hold cell and 50 ohm pins, the others from 100 ohm at the output common mode of the MDAC ahead | threshold of each outer comparator, the inner ones interpolated linearly |

The noise is an estimate: per stage, 2kT/C of one side's sampling array (a unit and six halves) plus the
`.noise` output of the amplification phase divided by the square of the gain. The comparators' own noise
is not in it. The thresholds of sub-ADC2, sub-ADC3 and the flash are taken from a 100 ohm source, so
they leave out the kickback into a driving amplifier, and the model has no aperture difference between
sub-ADC1 and MDAC1. The MDAC and threshold decks are clocked by phase_gen itself, so no ideal source
lies between blocks. The phase run still gives the edges that place each input change and each
measured phase.

| Corner | sndr_db | sfdr_db | sndr64_quiet_db | ngspice analysis CPU | Newton iterations | whole command, user CPU |
|---|---|---|---|---|---|---|
| tt | 53.73 | 76.74 | 53.72 | 159 s | 77,111 | 168 s |
| ss_cold | 53.83 | 76.02 | 54.05 | 216 s | 77,100 | 228 s |
| ff_hot | 53.61 | 75.34 | 54.42 | 206 s | 79,885 | 218 s |

Figures come from the model bench with parameters from schematic block runs, one run a corner. The
CPU figures were taken with two such runs and other work sharing the 8-core machine, so an idle core
would give less. Each MDAC deck costs 13,000 to 17,500 iterations and the threshold deck about 24,000. sndr_db and sfdr_db include the estimated noise; sndr64_quiet_db is
the model with its noise off.

At tt the block runs give these parameters:

| Stage | Gain | DAC step | Offset | Cubic | Time constant | Slew rate | Input noise (estimate) | Sampling array, a side |
|---|---|---|---|---|---|---|---|---|
| MDAC1 | 3.9971 | 0.49911 V | +0.25 mV | -0.0048 V/V^3 | 1.50 ns | 0.28 V/ns | 245 uV | 608 fF |
| MDAC2 | 4.0080 | 0.50123 V | +0.51 mV | -0.017 V/V^3 | 2.39 ns | 0.22 V/ns | 526 uV | 83 fF |
| MDAC3 | 4.0105 | 0.50158 V | +0.36 mV | -0.011 V/V^3 | 1.85 ns | 0.23 V/ns | 592 uV | 83 fF |

The outer thresholds sit 33 mV outwards in sub-ADC1 (the hold's common mode), +3 and -9 mV in
sub-ADC2, 15 mV outwards in sub-ADC3 and 21 mV outwards in the flash, all inside the 62.5 mV
redundancy. MDAC1 samples 0.57 ns before the phi1e crossing at tt, 0.97 ns at ss_cold and 0.43 ns at ff_hot.

### Failures met

- **No AC value on the noise input.** `.noise` stopped with "Noise input source vin has no AC value".
  The input source now carries `ac 1`, and only the output noise is used.
- **Comment line in the parameter file.** The first reader used `$fscanf` and stopped on the file's
  comment line. It now reads each line with `$fgets`, skips lines that start with `#`, and stops with
  `$fatal` on any other line that is not a name and a number, on an unknown or repeated name, and on a
  missing one.
- **Staircase too narrow.** At the common mode that the MDAC runs gave (-32 mV), sub-ADC3's outer
  comparator did not trip within +-45 mV of its threshold. The two-pair comparator scales its threshold
  with the common-mode difference of its pairs. The staircase now reaches 96 mV outwards.
- **Common mode not settled.** At ss_cold the MDAC1 output common mode was still 0.47 V above vcm at the
  first measured handover after two cycles, and the fit gave a gain of 1.94. The decks now run three
  warm-up cycles, and the fit refuses any residue more than 10 mV from its line.
- **Common mode at the rail on the drawn MDAC1.** At ss_cold on the extracted MDAC1 the same deck
  stopped with a residue 311 mV off the fitted transfer (last CI run). Its output common mode sat 478 mV
  above vcm with no residue at the first measured handover. A run with the phase generator in the deck
  showed the outputs 330 and 477 mV above vcm in the third and fourth cycles after power-down, back to
  -16 mV in the fifth and -34 mV from the seventh. The decks now start from power-down with eight
  warm-up cycles, beyond the 338 ns that adc_wake gives at ss_cold. The model bench then gave 53.27 dB
  at ss_cold and 53.85 dB at tt (sndr_db, with the noise estimate; sndr64_quiet_db 53.45 and 55.88 dB),
  at about 1,000 s of ngspice analysis and 186,000 Newton iterations a corner, against about 200 s and
  77,000 before, because each deck now holds the phase generator and five more cycles.
- **Input time rounded.** The testbench first waited a computed delay before writing each input, which
  Icarus rounds to the 1 ps step, so the sampled value moved by a fraction of a picosecond of slope. That
  flipped enough codes to move sndr64_quiet_db from 53.61 to 53.72 dB at tt. The input is now written at
  a whole-picosecond instant before clk falls, with its value computed at the sampling instant.
- **Slew rate from the wrong steps.** The output does not start a phase at zero, because the plates kick
  it as they switch, and a 0.4 V residue may not slew at all. The step is now measured from the start of
  the phase, and the slew rate is the steepest of the large steps.

### Attempts at model_agreement_db (at most 2 dB)

The transistor figure is 54.84 dB (adc_sine, tt, schematic). An ideal 9-bit model gives 54.51 to
56.71 dB on the same 64 conversions for sampling instants from -0.3 to +0.91 ns after the clock
crossing, and 54.51 dB at the +0.03 ns at which MDAC1 samples at tt. This figure therefore moves by two
decibels with the sampling instant alone, and agreement within 2 dB says little more than that neither
converter is far from ideal. Each figure below is the model bench's sndr64_quiet_db at tt, with
parameters from schematic block runs.

- **First bench, two warm-up cycles: 56.08 dB, 1.24 dB off.** Not kept, because the
  same bench failed at ss_cold (common mode not settled, above).
- **Three warm-up cycles: 56.87 dB, 2.03 dB off.** The flash thresholds moved by 6 to 18 mV with
  the settled common mode. Kept, the goal missed.
- **Cubic term of each transfer, ten inputs: 57.10 dB, 2.26 dB off.** The cubic term is small
  (-0.005 V/V^3 in MDAC1) and the residues still lie up to 0.9 mV from the fitted line. Kept, because
  sampler nonlinearity belongs among the model's parameters; the goal missed.
- **Sampling instant measured: 53.72 dB, 1.12 dB off** (53.61 dB before the input rounding above). The
  model had sampled at the phi1e crossing. The ramp cycle shows that MDAC1 samples 0.57 ns earlier at tt (the bottom-plate switch opens
  before its gate reaches half the supply), which the earlier diagnostic of the whole converter also found
  (about 0.5 ns, SNDR at tt above). Kept, the goal met.
- **After the charge return on lat1.** In the CI run the transistor figure became 54.01 dB and the
  model's 53.93 dB, 0.08 dB apart (model_agreement_db 0.075). The model's own figures at tt, ss_cold and
  ff_hot were 53.72, 53.79 and 53.58 dB with its noise (an estimate). No model parameter was set by hand.

- **Second tone, code by code.** `make agreement` compares the model, noise off, with the transistors
  at tt code by code. On the adc_sine record of the CI run on 96e37d7 the model gave 55.28 dB against
  54.12 dB, 0.87 LSB rms apart with 2 of 64 codes more than 1 LSB apart. On adc_tone (4.0625 MHz at
  -6 dBFS, extracted MDAC1, 1,549 s of analysis and 100,716 Newton iterations on one idle core) it gave
  49.71 dB against 50.32 dB, 0.41 LSB rms apart with no code more than 1 LSB apart. The aims of 1 dB and
  0.5 LSB rms are met at the second tone and missed at adc_sine's, where the timing terms that the
  model still lacks matter most.

### Planted fault

`tests/faults/mdac1_feedback_unit.patch` sizes both MDAC1 feedback capacitors 10.5 um by 10 um in place
of the 10 um unit. In a patched copy the model bench gave 45.24 dB for sndr64_quiet_db at tt against 51
(MDAC1 gain 3.855 and DAC step 0.4755 V), so model_quiet_tt catches it. The unpatched bench gives
53.72 dB.

### Linearity and spectra

`make linearity` and `make spectra` run the model from the parameter files in `build/model/` (and run
the bench at a corner whose file is missing). They are not part of CI.

`make linearity` takes 2^20 conversions of a 1.000 MHz sine at 0.505 V (0.09 dB over full scale) at
each corner, with the model's noise on, and writes `doc/model_linearity.png`. It took 315 s of user
CPU in all. The table below is the first run, before the charge return on lat1; the datasheet gives
the run on the parameter files of the CI run (-0.27, -0.25 and -0.17 LSB worst DNL and +0.40, +0.53
and +0.26 LSB worst INL at tt, ss_cold and ff_hot, no missing code).

| Corner | Worst DNL | Worst INL | Missing codes |
|---|---|---|---|
| tt | -0.18 LSB | +0.40 LSB | 0 |
| ss_cold | -0.25 LSB | +0.53 LSB | 0 |
| ff_hot | -0.16 LSB | -0.26 LSB | 0 |

The INL steps where sub-ADC1 changes its decision (near codes 79, 150, 221, 291, 362 and 433 at tt),
the boundaries of the stage 1 segments.

`make spectra` runs the tt parameters with noise on, 4096-point records, and writes
`doc/model_spectra.png`. It took 11 s of user CPU. SNDR stays between 53.73 and 53.87 dB and SFDR
between 74.9 and 76.9 dB from 0.25 to 9.995 MHz at -1 dBFS. Against amplitude at 9.0 MHz, SNDR rises by
about 5 dB for every 5 dB from -45 dBFS to 54.5 dB at 0 dBFS, where SFDR falls from 72.1 dB at -5 dBFS to
68.1 dB, where the input reaches the end codes.
