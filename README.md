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

The figures below come from the sign-off run that `.ci/run` made in a clean clone with an empty HOME on
commit 96e37d7 ("CI" below). Every bench that holds MDAC1 ran its extracted netlist (capacitance only),
and the other blocks ran as schematics (netlists with junction areas and estimated wire loads). Model
figures come from the real-number model with parameters from block runs at the same corner. Noise is not
in the transistor figures, because ngspice devices are silent in transient, and the model's noise is an
estimate. The datasheet (`doc/datasheet.md`) lists every row at every corner. Bold figures miss their
limit and stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR, 64 conversions at -1 dBFS, 9.06 MHz (adc_sine, extracted MDAC1) | 52 dB at tt, 51 dB elsewhere | 54.1 dB | 53.2 dB | 55.0 dB |
| SFDR, same run | | 61.9 dB | 62.1 dB | 64.1 dB |
| SNDR, three fixed-seed mismatch samples at tt (extracted MDAC1) | 51 dB | 54.3, 52.9, 54.3 dB | | |
| Power while converting | 8 mW at tt | 1.60 mW | 0.97 mW | 2.50 mW |
| Wake-up to 4 LSB of the steady code (adc_wake, extracted MDAC1) | 1000 ns (300 ns stretch) | 235 ns | 338 ns (stretch missed) | 134 ns |
| Power-down current, clock running (adc_sleep, logic as kit cells) | 5 uA at ff_hot | | | 3.47 uA |
| MDAC1 settling error at 20 ns (mdac1_settle, extracted) | 2 mV | 0.14 mV | 0.81 mV | 0.02 mV |
| MDAC1 settling error, drawn block alone (mdac1_step, extracted, `signoff/mdac1.toml`) | 2 mV | 0.07 mV | 0.19 mV | 0.04 mV |
| MDAC1 phase margin, differential / common mode (extracted) | 60 deg | 65.3 / 72.5 | 62.1 / 70.2 | 65.5 / 71.9 |
| MDAC2 phase margin, differential / common mode | 60 deg | 68.3 / 78.2 | 65.7 / 77.4 | 68.6 / 78.2 |
| MDAC3 phase margin, differential / common mode | 60 deg | 70.1 / 78.1 | 66.4 / 77.2 | 70.1 / 78.3 |
| Bias start-up, worse of pd release and supply ramp (bias_start, amplifiers as loads) | 300 ns | 36.1 ns | 27.0 ns | 23.1 ns |
| Model SNDR / SFDR, 4096 points, noise on (estimate; block runs on the phase generator and the extracted MDAC1) | 51 dB (65 dB stretch) | 53.8 / 76.1 dB | 53.2 / 68.9 dB | 53.5 / 77.4 dB |
| Model SNDR, noise off, the 64 conversions of adc_sine | 51 dB, and within 2 dB of sndr_tt | 55.28 dB (1.16 dB from 54.12) | | |
| Logic testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | |
| Flow setup / hold slack, slow and fast Liberty, 5 % derate | 0 ns | slow 0.169 / 0.380 ns, fast 0.865 / 0.127 ns, no route violation | | |
| Bootstrap gate-source / gate-drain, worst device and state (own rows, extracted MDAC1) | 1.32 V | 1.226 / 1.236 V | 1.247 / 1.249 V | **1.345 / 1.344 V** |
| Hold tracking against the MDAC1 plates, across each capacitor (own row, extracted MDAC1) | 10 % | 1.8 % | 7.9 % | 1.4 % |
| Latch edge ahead of the release of the residue it reads (own row, phase_timing) | at least 0.2 ns | 1.26 ns | 1.90 ns | 0.92 ns |
| Comparator offset sigma, 30 samples (own row) | 8 mV | **10.5 mV** | | |
| Comparator decision for 2 mV (own row) | 1 ns | 0.672 ns | **1.091 ns** | 0.510 ns |
| sub-ADC1 outer threshold error / aperture (own rows, extracted MDAC1) | 16 / 10 mV | -0.8 / 4.0 mV | 2.2 / 7.2 mV | -0.6 / 3.5 mV |
| sub-ADC2 outer threshold error / MDAC1 output common mode at its latch (own rows) | 16 / 3 mV | -3.7 / **-4.2** mV | 1.9 / **-6.2** mV | -3.1 / 1.4 mV |

comparator_threshold gives a figure for every row at every corner. Its searches now place seven
evaluations from 56 mV below to 40 mV above each threshold, and each comparator is judged only on the
sample periods that the deck sets for it. The drawn MDAC1's output common mode, which sat 39 mV below
vcm at the sub-ADC2 latch in the previous CI run, is within 6.2 mV of vcm, after the CMFB refresh plates
were shielded from the clock lines in the layout. The sub-ADC3 and flash rows still miss, through MDAC2's
output common mode at ss_cold, the DAC-switch step on residue 2 before lat1 and the comparator dummies at
ff_hot. Each is in `signoff/pending` with its figure, and so is the redundancy budget of those two
families (worst threshold error plus aperture plus three sigma of offset, 58 to 78 mV against 50 mV).

The drawn MDAC1 passes DRC (KLayout deck, no error) and LVS (Magic and netgen) in `signoff/mdac1.toml`,
and its planted fault is caught. `signoff/pearl_adc.toml` gives mdac1 its layout, so every bench that holds
MDAC1 runs on its extracted netlist (capacitance only). All six planted faults of the models configuration
are caught: a feedback capacitor unit drawn one size off moves the model's figure, the Miller capacitor at
the first stage fails the MDAC1 phase margin, a stage aligned one cycle late and alignment registers that
reset only on a clock edge fail the logic testbench, a bias start-up device whose gate is tied low misses
the start-up row, and a comparator whose SR latch can never set q fails the freeze window.

Each block's shortest bench was also run by hand at six crossed corners (`make crossed`, see the design
notes) on c08da86, before the hold's return to vcmi and the CMFB layout change. Every corner at 1.32 V
missed the bootstrap stress rows as ff_hot does, the tracking match reached 35 % at ff with slow passives
on the old hold, MDAC1's differential margin fell to 58.3 degrees at ss with fast passives, mdac1_settle
stopped with "Timestep too small" at ss and 1.32 V, and the comparator decision missed at ss with fast
passives as at ss_cold.

Figures that miss a limit stand in `signoff/pending` with their reason. Only the verdict
`SIGNOFF PASS` on the last line of `signoff run` means signed off. The verdict of the models
configuration is `SIGNOFF OPEN`, because pending rows remain, and that of the drawn MDAC1 is
`SIGNOFF PASS`.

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
Yosys with read_slang, KLayout (with the kit's SG13_dev PCells), OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, Python 3 with NumPy, gdstk, matplotlib and pytest, and the sign-off command `signoff`,
which runs KLayout's DRC deck and Magic and netgen for LVS and extraction. The IHP SG13G2 PDK is read
from `$PDK_ROOT/ihp-sg13g2`. `signoff` judges every row of the
specification from the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off.

## Use

Both commands below set the project up on first use. `PDK_ROOT` defaults to `/opt/pdk` and `FLOW_HOME`
to `/opt/orfs/flow`, a missing tool or kit is reported in one line, and the Python packages of
`requirements.txt` are installed with pip. `make setup` does only this.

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
static transfer of each MDAC at the three corners, `make crossed` runs each block's shortest bench at
the crossed corners of `benches/crossed.toml`, and `make signoff` runs the whole sign-off.

The real-number model (`rtl/pearl_adc_model.sv`) takes its parameters from the block runs of the
`model` bench at each corner. Records too long for CI run on it: `make linearity` (code-density DNL and
INL from 2^20 conversions at each corner) and `make spectra` (SNDR and SFDR against input frequency and
amplitude). `make agreement` runs the transistors at tt on adc_sine's tone and on a second one (4.06 MHz at
-6 dBFS, `adc_tone`) and compares the model with them code by code. `make logic-bench` runs the self-checking testbench of pearl_correct around the model and
the reset test, `make flow` runs the stock OpenROAD flow on pearl_correct, and `make plots` draws the
datasheet's curves from the last sign-off run (`doc/datasheet.md`).

## CPU

The whole converter holds 1,361 MOS: 25 comparators of 29 MOS each, three MDACs of 143 to 149 MOS with
their amplifiers, a phase generator of 154, the sample-and-hold cell of 22 and the bias block of 20. A
PSP evaluation costs about 10 us, and 85 % of the time goes into device evaluation.

| Run | Step control | Newton iterations a conversion | CPU a conversion |
|---|---|---|---|
| adc_sine at tt, CI on 96e37d7, extracted MDAC1 | 0.5 ns limit, breakpoints over the phase edges | 1,408 | 28.9 s, eight simulations on eight cores |
| adc_tone at tt, same circuit, extracted MDAC1 | same | 1,399 | 21.5 s, one simulation with little else on the machine |

Both figures are ngspice's own analysis time for 72 conversions and the operating point, divided by 72.
The 15 s a conversion of the plan is not met on an idle core. The whole-converter decks run at
0.5 ns with breakpoints every 0.3 ns from 1.6 to 4.6 ns after each clock edge, because runs stopped with
"Timestep too small" where the phase edges fell inside one step (see `doc/design_notes.md`).

The last CI run (`.ci/run` on 96e37d7 in a clean clone with an empty HOME, both configurations side by
side, on the 8-core machine with nothing else running) took 88 minutes of wall time and 494 minutes of
user CPU, build and unit tests included. adc_sine took 2,018 to 2,140 s of ngspice analysis a run and
98,600 to 104,800 Newton iterations (101,355 at tt). Its sign-off runs took these times (minutes from a
run's first file to its last, summed over corners and samples, with the faults' patched copies left out):

| Bench | Runs | Minutes |
|---|---|---|
| adc_sine (three corners and three mismatch samples) | 6 | 209.1 |
| comparator_threshold (seven evaluations a threshold) | 3 | 75.0 |
| model (block runs on the phase generator, then the model in Icarus) | 3 | 49.5 |
| adc_wake | 3 | 39.6 |
| mdac1_settle | 3 | 30.9 |
| phase_timing (whole converter) | 3 | 20.5 |
| bootstrap_stress | 3 | 18.1 |
| comparator_offset (30 samples), comparator_decide, comparator_freeze | 34 | 11.3 |
| adc_sleep | 1 | 4.4 |
| bias_start, loop benches, flow, logic | 14 | 5.7 |
| mdac1_step, drawn MDAC1 (`signoff/mdac1.toml`) | 3 | 36.6 |

The planted faults took another 18 minutes of wall time. The 30 minutes and 200 core-minutes that CI
aims at are far from met, and a 2-core machine would not fit CI's 120 minutes. The cost stands in
`signoff/pending` (ci_cost).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, sizes with their reasons; ota1 to ota3 and mdac_units are generated |
| layout/ | the MDAC1 layout script and its KLayout helpers |
| rtl/ | pearl_correct, its single-vector wrapper for d_cosim, and the real-number model |
| tb/ | the self-checking testbench of pearl_correct and the reset test |
| flow/ | the OpenROAD flow script and its configuration |
| benches/ | ngspice decks of the sign-off rows and the design benches (`benches/design.toml`) |
| pearl/ | sizing tool, measurements of the benches, model bench, gate-netlist converter, datasheet generators |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the tool and the measurements, planted faults |
| doc/ | datasheet, design review, design notes, sizing notes, curves and layout pictures |
