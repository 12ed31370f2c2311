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

All figures below come from one `signoff run signoff/pearl_adc.toml` of the schematic (transistor
netlists with junction areas and estimated wire loads) in a clean clone, launched by `.ci/run`, except
the adc_wake row, which comes from `signoff sim signoff/pearl_adc.toml adc_wake --corner C` on the same
netlists after that bench was rebuilt. Noise is not in these figures: ngspice devices are silent in
transient.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR, 64 conversions at -1 dBFS, 9.06 MHz (adc_sine) | 52 dB at tt, 51 dB elsewhere | 53.8 dB | 52.9 dB | **49.3 dB** | schematic |
| SFDR, same run | (65 dB is a model stretch row) | 61.3 dB | 58.6 dB | 56.5 dB | schematic |
| SNDR, three fixed-seed mismatch samples at tt | 51 dB | 54.0, 51.7, 51.8 dB | | | schematic |
| Power while converting | 8 mW at tt | 1.08 mW | 0.67 mW | 1.67 mW | schematic |
| Power-down current, clock running (adc_sleep) | 5 uA at ff_hot | | | 2.83 uA | schematic, logic as kit cells |
| Wake-up to 4 LSB of the settled code (adc_wake) | 1000 ns (300 ns stretch) | 185 ns | 238 ns | 184 ns | schematic |
| MDAC1 settling error at 20 ns (mdac1_settle) | 2 mV | 0.028 mV | 0.053 mV | 0.072 mV | schematic, not yet extracted |
| MDAC1 phase margin, differential / common mode | 60 deg | 70.3 / 70.3 | 70.7 / 71.0 | 68.0 / 68.4 | schematic, not yet extracted |
| MDAC2 phase margin, differential / common mode | 60 deg | 70.9 / 75.1 | 70.3 / 76.0 | 69.9 / 73.2 | schematic |
| MDAC3 phase margin, differential / common mode | 60 deg | 69.2 / 78.2 | 67.7 / 77.8 | 67.7 / 77.7 | schematic |
| Bias start-up, worse of pd release and supply ramp (bias_start) | 300 ns | 34.5 ns | 22.7 ns | 22.9 ns | schematic |

The model rows, the logic bench, reset test and flow rows, and the MDAC1 layout are not built yet.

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

The whole converter holds 1,269 MOS (25 comparators of 25 MOS each, three MDACs of 133 to 151 MOS
including their amplifiers, a phase generator of 168). A PSP evaluation costs about 10 us on this machine, and a
conversion takes about 1,300 Newton iterations with the trapezoidal method at the 0.1 ns step limit that
d_cosim needs. In the sign-off run of the table, adc_sine at tt took 54 minutes for 72 conversions
and the operating point, with eight simulations on the eight cores, so one conversion costs about 45 s
on one core. That is three times the 15 s budget. We cut the simulator options first: `xtrtol=7`
restores the truncation tolerance that XSPICE lowers when d_cosim is present, and the trapezoidal
method took about 32 % fewer iterations than Gear on a 155 ns run. A longer step limit made the Icarus
shim stop on time reversals, so it stays at 0.1 ns. The transient MOS count is not cut yet.

One sign-off run holds 6 adc_sine runs of 72 conversions, 3 adc_wake runs of two converters over
1.8 us, 3 mdac1_settle runs, one adc_sleep run and the short benches. On the 8-core machine the sign-off
run of the table took 75 minutes of wall time and 397 core-minutes (`.ci/run` with `-j 8`). Its adc_wake
runs used the earlier two-transient bench, which hung and was stopped, and each run of the present bench
takes about 54 core-minutes more. `.ci/run` now starts one and a half times as many jobs as cores, so the
nine long transients share the cores from the start, and a whole run should take about 80 minutes on the
8-core machine. On a 2-core machine it would not finish within 120 minutes, so the CPU budget of the plan
is not met yet.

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
