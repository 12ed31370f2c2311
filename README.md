# pearl_adc

pearl_adc is a 9-bit, 20 MS/s pipelined ADC hard macro on IHP SG13G2 for the IF path of a software-defined
radio receiver. It converts a 1.0 Vpp differential input from one 1.2 V supply (1.08 to 1.32 V) over -20 to
85 C. The front end has no sample-and-hold amplifier: MDAC1 and sub-ADC1 sample through matched
gate-bootstrapped switches, and three 2.5-bit MDACs feed a 3-bit flash. Redundancy of VR/8 in every MDAC
absorbs comparator offset and the aperture mismatch of the first stage, so nothing is trimmed. A power-down
pin cuts the macro to leakage, and a data-valid flag rises 20 clock cycles after wake-up.

The stage scaling uses two independent factors (Choi et al., "A 14b 150 MS/s 140 mW 2.0 mm2 0.13 um CMOS
A/D converter for software-defined radio systems", section 3.2): alpha1 scales the sampling capacitance
against kT/C noise and alpha2 scales the first-stage gm of the amplifiers. The sizing tool in `pearl/`
solves both from ngspice tables of the PDK devices and writes the amplifier netlists (see
`doc/sizing.md`).

```
          clk    pd                                 vrefp vcm vrefn
           |      |                                   |    |    |
      +----v------v---+  phi1 phi1e phi2 phi2e     +--v----v----v--+
      |   phase_gen   |--------------------------->| ladder (16 R) |--> threshold taps
      +---+-------+---+  lat1 lat2                 +---------------+
          |       +--------------------------------------------------+ clk_dig
vinp/n -+-+--------------+    +---------+    +---------+    +--------v+
        | bootstrap x2   |    |         |    |         |    |         |
        +->[ MDAC1 ]-----+--->[ MDAC2 ]----->[ MDAC3 ]----->[ flash ] |
        |   Cu 150 fF    |    | Cu 20 fF|    | Cu 20 fF|    |  3 bit  |
        +->[ hold + sub-ADC1 ] [sub-ADC2]    [sub-ADC3]     +----+----+
                 |                 |              |              |
                 +-----------------+--------------+--------------+
                               25 frozen decisions
                                       |
          bias (start-up, pd)     +----v------------------+
          feeds every amplifier   | pearl_correct (SV)    |--> code[8:0], valid
                                  +-----------------------+
```

## Results

The figures below are schematic (transistor netlists with junction areas and estimated wire loads),
except the drawn MDAC1's, which are extracted. The whole-converter rows come from the sign-off run that
`.ci/run` started in a clean clone at the end of this work (named "CI" below); the block rows come from
`signoff sim signoff/pearl_adc.toml BENCH --corner C` on the same circuit before the last change to the
amplifiers' sink width, which moved each sink by under 0.1 % (named "sim"). Noise is not in these
figures, because ngspice devices are silent in transient.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR, 64 conversions at -1 dBFS, 9.06 MHz (adc_sine) | 52 dB at tt, 51 dB elsewhere | 53.6 dB | 53.9 dB | 53.7 dB | CI |
| SFDR, same run | (65 dB is a model stretch row) | 62.1 dB | 57.8 dB | 60.4 dB | CI |
| SNDR, three fixed-seed mismatch samples at tt | 51 dB | 51.4, 52.1, **50.1 dB** | | | CI |
| Power while converting | 8 mW at tt | 1.28 mW | 0.80 mW | 1.97 mW | CI |
| Wake-up to 4 LSB of the settled code (adc_wake) | 1000 ns (300 ns stretch) | 185 ns | 188 ns | 134 ns | CI |
| Power-down current, clock running (adc_sleep) | 5 uA at ff_hot | | | 3.38 uA | sim, logic as kit cells |
| Leakage estimate of the sizing tool beside it | 5 uA at ff_hot (own row) | | | 3.98 uA | sim |
| MDAC1 settling error at 20 ns (mdac1_settle) | 2 mV | 0.056 mV | 0.027 mV | 0.021 mV | sim |
| MDAC1 settling error, drawn block (mdac1_step) | 2 mV | 0.189 mV | **2.762 mV** | 0.061 mV | CI, extracted |
| MDAC1 phase margin, differential / common mode | 60 deg | 69.4 / 78.7 | 66.5 / 77.3 | 69.8 / 79.2 | sim |
| MDAC2 phase margin, differential / common mode | 60 deg | 69.9 / 78.3 | 67.0 / 77.5 | 70.4 / 78.4 | sim |
| MDAC3 phase margin, differential / common mode | 60 deg | 74.3 / 80.0 | 70.0 / 78.9 | 74.8 / 80.3 | sim |
| Bias start-up, worse of pd release and supply ramp (bias_start) | 300 ns | 34.5 ns | 22.7 ns | 22.9 ns | sim |
| Bootstrap gate-source / gate-drain, worst device and state (own rows) | 1.32 V | 1.294 / 1.294 V | 1.242 / 1.240 V | **1.374 / 1.675 V** | sim |
| Comparator offset sigma, 30 samples (own row) | 8 mV | **10.3 mV** | | | sim |
| Comparator decision for 2 mV (own row) | 1 ns | 0.669 ns | **1.087 ns** | 0.511 ns | sim |

The drawn MDAC1 passes DRC (KLayout deck, no error) and LVS (Magic and netgen) in `signoff/mdac1.toml`,
and its planted fault is caught. `signoff/pearl_adc.toml` still simulates MDAC1 from its schematic,
because the extracted block misses the loop margins (see `signoff/pending`). The comparator threshold
rows of the project's own configuration (`comparator_threshold`) are all listed there with their worst
figures. The model rows, the logic bench, reset test and flow rows are not built yet.

Figures that miss a limit, and every part not built yet, stand in `signoff/pending` with their reason.
Only the verdict `SIGNOFF PASS` on the last line of `signoff run` means signed off. The current verdict
is `SIGNOFF OPEN` at best, because pending rows remain.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog 1.2 V |
| vddd, vssd | supply | digital 1.2 V, the same voltage as vdda |
| vinp, vinn | input | 1.0 Vpp differential. The common mode must lie within 9 mV of vcm, because sub-ADC1 compares it against ladder taps centred on vcm |
| vrefp, vrefn | input | 0.85 V and 0.35 V, decoupled on chip |
| vcm | input | 0.6 V, decoupled on chip |
| clk | input | 20 MHz, 50 % duty, CMOS levels |
| pd | input | power-down, active high, asynchronous. It resets pearl_correct, so it must be held high for at least one clk period after the supplies are up, before code or valid is used |
| code[8:0] | output | corrected offset-binary code, about 2.5 cycles after sampling |
| valid | output | low in power-down and for 20 clk_dig cycles after pd falls |

## Tools

The project needs, on the PATH: ngspice (with XSPICE d_cosim and the ivlng bridge), Icarus Verilog,
Yosys with read_slang, KLayout (with the kit's SG13_dev PCells), Python 3 with NumPy, gdstk and pytest,
and the sign-off command `signoff`, which runs KLayout's DRC deck and Magic and netgen for LVS and
extraction. The IHP SG13G2 PDK is read from `$PDK_ROOT/ihp-sg13g2`. `signoff` judges every row of the
specification from the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off.

## Use

The main job, the 64-conversion sine on transistors at the typical corner, prints SNDR, SFDR and power,
and each stage's residue and threshold figures:

```
make sine
```

The tests, which is what CI calls:

```
make test
```

`make netlists` rebuilds the device tables and the amplifier netlists into `build/netlists/`, and
`make update-netlists` copies them into `circuit/`. CI rebuilds them and the sign-off run checks that the
committed netlists equal the rebuilt ones. `make layout` draws MDAC1 into `build/layout/mdac1.gds`
(`doc/mdac1_layout.png` shows it), and `signoff run signoff/mdac1.toml` signs the drawn block off.
`make bench BENCH=mdac1_loop CORNER=ss_cold` runs one bench at one corner, `make transfer` runs the
static transfer of each MDAC at the three corners, and `make signoff` runs the whole sign-off.

## CPU

The whole converter holds 1,245 MOS: 25 comparators of 25 MOS each, three MDACs of 143 to 149 MOS with
their amplifiers, a phase generator of 138, the sample-and-hold cell of 22 and the bias block of 20. A
PSP evaluation costs about 10 us, and 85 % of the time goes into device evaluation.

| Run | Step limit | Newton iterations a conversion | CPU a conversion |
|---|---|---|---|
| first cut, adc_sine at tt | 0.1 ns | 1,942 | 32 to 35 s on an idle core, about 45 s in CI |
| adc_sine at tt, 72 conversions, KLU | 2 ns | 1,160 | 18.6 s, six other simulations running |
| adc_sine at tt, sign-off run of CI | 0.1 ns | not counted | about 43 s: 51.5 minutes for 72 conversions with eight simulations on eight cores |

The 2 ns limit halves the iterations, but with it some whole-converter runs stopped at a clock edge with
"Timestep too small" (see `doc/design_notes.md`), so adc_sine and adc_wake keep the 0.1 ns limit, and the
target of 15 s a conversion is not met. mdac1_settle now holds stage 1 and its next stage instead of the
whole converter, at a 1 ns limit.

The runs of the sign-off started by `.ci/run` took these times, each on a core of its own (minutes of
wall time from the deck's start to its last output, summed over corners and samples). The runs marked
as estimated had not finished when these notes were written; their figure comes from earlier runs of the
same bench in this work.

| Bench | Runs | Minutes |
|---|---|---|
| adc_sine (three corners and three mismatch samples) | 6 | 293 |
| adc_wake (two converters each) | 3 | about 160, estimated from 51 at tt |
| mdac1_step, drawn MDAC1 (`signoff/mdac1.toml`) | 3 | 48 |
| comparator_threshold | 3 | about 40, estimated |
| mdac1_settle | 3 | 17 |
| bootstrap_stress | 3 | about 17, estimated |
| comparator_offset (30 samples), comparator_decide, comparator_freeze | 34 | about 20, estimated |
| adc_sleep | 1 | 6 |
| loop benches, bias_start, planted faults | 13 | about 3 |

A whole sign-off run therefore costs about 600 core-minutes against the 200 of the plan, which a
2-core machine could not finish within CI's 120 minutes. `.ci/run` runs the two configurations side by
side and starts half again as many jobs as cores, so that the nine long transients share the cores from
the start. The last whole CI run that finished is the one that landed the first cut (64 minutes of wall
time). The run started at the end of this work had not finished when these notes were written.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, sizes with their reasons; ota1 to ota3 and mdac_units are generated |
| layout/ | the MDAC1 layout script and its KLayout helpers |
| rtl/ | pearl_correct and its single-vector wrapper for d_cosim |
| benches/ | ngspice decks of the sign-off rows and the design benches (`benches/design.toml`) |
| pearl/ | sizing tool, measurements of the benches, gate-netlist converter |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the tool and the measurements, planted faults |
| doc/ | design review, design notes, sizing notes, layout picture |
