"""Block runs of the model bench: decks, their figures, and the model's parameter file."""

import math
import os
import re
from pathlib import Path

import numpy as np

from pearl import measure, spice

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 50.0                  # ns
CLOCK_RISE = 5.1               # first rising clock crossing at the pin's source, ns
EDGE = 0.2                     # ns
BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.5
MDAC_THRESHOLDS = [(2 * k - 7) * FULL_SCALE / 8 for k in range(1, 7)]
FLASH_THRESHOLDS = [(k - 4) * FULL_SCALE / 4 for k in range(1, 8)]

# Stage input and DAC level of each measured cycle. Some levels are one off the ideal decision, as a
# comparator offset inside the redundancy gives, so the residue swings nearly full scale. Inputs of
# both signs up to 0.45 V set the cubic term.
TRANSFER_CASES = [(0.24, 1), (-0.24, -1), (0.45, 3), (-0.40, -3), (0.0, 0), (0.29, 2),
                  (0.35, 2), (-0.35, -2), (0.10, 0), (-0.15, -1)]
# Every deck starts from power-down, as the converter wakes up. At ss_cold the extracted MDAC1 still
# had its outputs at the rail in the fourth cycle, and adc_wake gives up to 338 ns.
WARM_CYCLES = 8
# MDAC1 takes one more cycle with its input on a ramp through zero at the phi1e crossing. The
# residue then gives the instant that it actually sampled, which sets the model's sampling instant.
RAMP_SLOPE = 0.028             # V/ns, the aperture budget's input slope
FIT_LIMIT = 0.01               # V, worst distance of a residue from the fitted transfer
# Only steps this large time the settling. A smaller step may never reach the slew limit, so the
# slew rate is the steepest of the large steps and the time constant the slowest.
LARGE_STEP = 0.35
# Comparator input from its ideal threshold, outwards. The two-pair comparator scales its threshold
# with the common-mode difference of its pairs, which moved the later families outwards by up to
# about 50 mV at tt.
STAIRCASE_MV = list(range(-30, 102, 6))


class BenchError(RuntimeError):
    """A block run that failed or gave no figure."""


# NETLIST ASSEMBLY

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def subckt_names(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def circuit_text(files, skip):
    """Subcircuits of the named circuit files and the files they include, leaving out those in skip.

    The cells that signoff passes in its netlist (possibly extracted) must not be redefined by
    the schematics under circuit/, so their definitions are dropped here.
    """
    seen, out = set(), []

    def add(name):
        if name in seen:
            return
        seen.add(name)
        path = ROOT / "circuit" / name
        if not path.is_file():
            raise BenchError(f"no circuit file {path}")
        keep, body = True, []
        for line in path.read_text().splitlines():
            include = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if include:
                add(include.group(1).strip("'\""))
                continue
            start = SUBCKT.match(line)
            if start:
                keep = start.group(1).lower() not in skip
            if keep:
                body.append(line)
            if re.match(r"^\s*\.ends", line, re.IGNORECASE):
                keep = True
        out.append("\n".join(body))

    for name in files:
        add(name)
    return "\n".join(out)


def preamble(title, header, netlist, files):
    netlist_text = Path(netlist).read_text()
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        circuit_text(files, subckt_names(netlist_text)),
        (ROOT / "benches" / "sources.inc").read_text(),
    ])


# PHASES

PHASE_EDGES = ["phi1", "phi1e", "phi2", "phi2e", "lat1", "lat2", "clk_dig"]


# Each line carries the 0.5 pF its drivers are sized for, an estimate of the converter's switches.
PHASE_GENERATOR = """* CLOCK AND PHASE GENERATOR
Vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
Rclk clk_src clk 50
Xphase clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig vddd 0 phase_gen
Cphi1 phi1 0 0.5p
Cphi1b phi1b 0 0.5p
Cphi1e phi1e 0 0.5p
Cphi1eb phi1eb 0 0.5p
Cphi2 phi2 0 0.5p
Cphi2b phi2b 0 0.5p
Cphi2e phi2e 0 0.5p
Cphi2eb phi2eb 0 0.5p
Clat1 lat1 0 0.5p
Clat2 lat2 0 0.5p
Cclk_dig clk_dig 0 75f"""


def phase_deck(title_and_includes):
    lines = [title_and_includes, PHASE_GENERATOR, """Vpd pd_src 0 0
Rpd pd_src pd 50

.options method=gear reltol=1e-3
.control
save v(phi1) v(phi1e) v(phi2) v(phi2e) v(lat1) v(lat2) v(clk_dig)
tran 0.05n 150n 0 0.1n
rusage totiter time
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(phi1) v(phi1e) v(phi2) v(phi2e) v(lat1) v(lat2) v(clk_dig)
.endc
.end
"""]
    return "\n".join(lines)


def crossing(time, signal, level, rising, after):
    """First crossing of level after 'after' (ns), in the given direction."""
    edges = measure.rising_edges(time, signal if rising else -signal, level if rising else -level)
    edges = edges[edges > after]
    if edges.size == 0:
        raise BenchError("a phase edge is missing from the phase run")
    return float(edges[0])


def phase_timing(path, vdd):
    """Edges of the second cycle, in ns after the clock source's rising or falling crossing."""
    data = measure.read_wrdata(path, [f"v({name})" for name in PHASE_EDGES])
    time = data["time"] * 1e9
    rise = CLOCK_RISE + PERIOD
    fall = rise + PERIOD / 2
    half = vdd / 2
    wave = {name: data[f"v({name})"] for name in PHASE_EDGES}
    timing = {
        "phi1_rise": crossing(time, wave["phi1"], half, True, rise) - rise,
        "phi1e_rise": crossing(time, wave["phi1e"], half, True, rise) - rise,
        "phi1e_fall": crossing(time, wave["phi1e"], half, False, fall - 5) - fall,
        "phi1_fall": crossing(time, wave["phi1"], half, False, fall - 5) - fall,
        "phi2_rise": crossing(time, wave["phi2"], half, True, fall) - fall,
        "phi2e_rise": crossing(time, wave["phi2e"], half, True, fall) - fall,
        "phi2e_fall": crossing(time, wave["phi2e"], half, False, rise + PERIOD - 5) - rise - PERIOD,
        "phi2_fall": crossing(time, wave["phi2"], half, False, rise + PERIOD - 5) - rise - PERIOD,
        "lat1_rise": crossing(time, wave["lat1"], half, True, fall - 5) - fall,
        "lat2_rise": crossing(time, wave["lat2"], half, True, rise + PERIOD - 5) - rise - PERIOD,
        "clk_dig_rise": crossing(time, wave["clk_dig"], half, True, fall) - fall,
    }
    timing["lat1_fall"] = crossing(time, wave["lat1"], half, False, fall + timing["lat1_rise"]) - fall
    timing["lat2_fall"] = (crossing(time, wave["lat2"], half, False, rise + PERIOD + timing["lat2_rise"])
                           - rise - PERIOD)
    for name, value in timing.items():
        if not -5 < value < PERIOD:
            raise BenchError(f"phase edge {name} at {value:.2f} ns is out of its cycle")
    return timing


# pd is released 3 ns in, so every deck starts from the CMFB's power-down state as the converter does
POWER_DOWN = """Vpd pd_src 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)
Rpd pd_src pd 50
XMpdn pdb pd 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vddd vddd sg13_lv_pmos w=1u l=0.13u"""


def phase_edges(timing):
    """Rising and falling half-crossings (ns from time zero) of each phase in the first period."""
    rise, fall = CLOCK_RISE, CLOCK_RISE + PERIOD / 2
    return {
        "phi1": (rise + timing["phi1_rise"], fall + timing["phi1_fall"]),
        "phi1e": (rise + timing["phi1e_rise"], fall + timing["phi1e_fall"]),
        "phi2": (fall + timing["phi2_rise"], rise + PERIOD + timing["phi2_fall"]),
        "phi2e": (fall + timing["phi2e_rise"], rise + PERIOD + timing["phi2e_fall"]),
        "lat1": (fall + timing["lat1_rise"], fall + timing["lat1_fall"]),
        "lat2": (rise + timing["lat2_rise"], rise + timing["lat2_fall"]),
    }


# MDAC TRANSFER AND STEP

STAGES = {
    # amplification phase, sampling phases, next stage
    1: {"amp": "phi2", "sample": ("phi1", "phi1b", "phi1e", "phi1eb"), "bias": "ib1"},
    2: {"amp": "phi1", "sample": ("phi2", "phi2b", "phi2e", "phi2eb"), "bias": "ib2"},
    3: {"amp": "phi2", "sample": ("phi1", "phi1b", "phi1e", "phi1eb"), "bias": "ib3"},
}


def mdac_pins(stage, inputs, outputs, decisions, complements):
    sample = " ".join(STAGES[stage]["sample"])
    amp = STAGES[stage]["amp"]
    return (f"{inputs[0]} {inputs[1]} {outputs[0]} {outputs[1]} {outputs[0]} {outputs[1]} cm{stage} cm{stage} "
            f"vrefp vrefn vcmi vcm {' '.join(decisions)}\n+ {' '.join(complements)} {sample} {amp} {amp}b "
            f"{STAGES[stage]['bias']} pd pdb vdda 0 vddd 0 mdac{stage}")


def next_stage(stage):
    if stage == 3:
        return ("Xflash r3p r3n t2 t4 t6 t8 t10 t12 t14 lat2 phi1 f1 f2 f3 f4 f5 f6 f7 vdda 0 vddd 0 flash\n"
                "Xw3p r3p 0 cparasitic c=10f\nXw3n r3n 0 cparasitic c=10f")
    following = stage + 1
    bits = [f"s{following}_{k}" for k in range(1, 7)]
    complements = [f"s{following}b_{k}" for k in range(1, 7)]
    latch, freeze = ("lat2", "phi1") if following == 2 else ("lat1", "phi2")
    wire = {1: "20f", 2: "15f"}[stage]
    return "\n".join([
        f"Xmdac{following} " + mdac_pins(following, (f"r{stage}p", f"r{stage}n"),
                                         (f"r{following}p", f"r{following}n"), bits, complements),
        f"Xsub{following} r{stage}p r{stage}n t3 t5 t7 t9 t11 t13 {latch} {freeze} {' '.join(bits)}\n"
        f"+ {' '.join(complements)} vdda 0 vddd 0 sub_adc",
        f"Xw{stage}p r{stage}p 0 cparasitic c={wire}",
        f"Xw{stage}n r{stage}n 0 cparasitic c={wire}",
    ])


def transfer_schedule(stage, edges, cycles):
    """Change instants, phase starts and phase ends (ns) of each cycle, and the stage's nominal sampling instant."""
    amp = STAGES[stage]["amp"]
    sample_fall = edges[STAGES[stage]["sample"][2]][1]      # the stage's sampling instant in cycle 0
    amp_start = edges[amp][0] if edges[amp][0] > sample_fall else edges[amp][0] + PERIOD
    handover = edges[amp + "e"][1]
    while handover < amp_start:
        handover += PERIOD
    changes, starts, ends, samples = [], [], [], []
    for cycle in range(cycles):
        changes.append(sample_fall + cycle * PERIOD - 18.0)   # mid-tracking
        starts.append(amp_start + cycle * PERIOD)
        ends.append(handover + cycle * PERIOD)
        samples.append(sample_fall + cycle * PERIOD)
    return changes, starts, ends, samples


def staircase(changes, values, first):
    points = [f"0 {first}"]
    previous = first
    for at, value in zip(changes, values):
        points.append(f"{at:.3f}n {previous}")
        points.append(f"{at + 0.2:.3f}n {value}")
        previous = value
    return "pwl(" + " ".join(points) + ")"


def ramp_input(changes, inputs, sample):
    """The input staircase, with its last cycle replaced by a ramp through zero at 'sample' (ns)."""
    points = staircase(changes[:-1], inputs[:-1], inputs[0])[len("pwl("):-1].split(" ")
    at = changes[-1]
    points += [f"{at:.3f}n", f"{inputs[-2]}", f"{at + 0.2:.3f}n", f"{RAMP_SLOPE * (at + 0.2 - sample):.6f}",
               f"{sample + 5:.3f}n", f"{RAMP_SLOPE * 5:.6f}"]
    return "pwl(" + " ".join(points) + ")"


def transfer_deck(stage, preamble_text, timing, vdd):
    """MDAC transfer deck; returns the deck, the measured phases (starts, ends) and MDAC1's ramp phase."""
    edges = phase_edges(timing)
    ramped = stage == 1
    cases = [(0.0, 0)] * WARM_CYCLES + TRANSFER_CASES + ([(0.0, 0)] if ramped else [])
    changes, starts, ends, samples = transfer_schedule(stage, edges, len(cases))
    inputs = [volts for volts, _ in cases]
    wave = ramp_input(changes, inputs, samples[-1]) if ramped else staircase(changes, inputs, 0.0)
    decision_lines = []
    for k, threshold in enumerate(MDAC_THRESHOLDS, start=1):
        # thermometer: decision k is high when the level is at least k - 3
        high = [vdd if level + 3 >= k else 0 for _, level in cases]
        low = [0 if value else vdd for value in high]
        decision_lines.append(f"Vd{k} d{k}_src 0 {staircase(changes, high, high[0])}")
        decision_lines.append(f"Vdb{k} db{k}_src 0 {staircase(changes, low, low[0])}")
        decision_lines.append(f"Rd{k} d{k}_src d{k} 500")
        decision_lines.append(f"Rdb{k} db{k}_src db{k} 500")
    source_resistance = 50 if stage == 1 else 100
    stop = ends[-1] + 2.0
    deck = f"""{preamble_text}
{PHASE_GENERATOR}
{POWER_DOWN}

* BIAS AND REFERENCES
Xbias pd pdb ib1 ib2 ib3 vcmi vdda 0 bias
Xwcmi vcmi 0 cparasitic c=30f
Xladder vrefp vrefn pd t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda 0 ladder
Xdecp vrefp 0 cap_cmim w=80u l=80u
Xdecn vrefn 0 cap_cmim w=80u l=80u
Xdecm vcm 0 cap_cmim w=40u l=40u

* INPUT
* One input a cycle, changed mid-tracking. Stage 1 is fed through the converter's 50 ohm pins,
* later stages through 100 ohm for the previous amplifier's output.
Vdiff diff 0 {wave}
Binp inp_src 0 v = 0.6 + v(diff) / 2
Binn inn_src 0 v = 0.6 - v(diff) / 2
Rinp inp_src vinp {source_resistance}
Rinn inn_src vinn {source_resistance}

* DECISIONS
{chr(10).join(decision_lines)}

* DEVICE UNDER TEST
Xdut {mdac_pins(stage, ("vinp", "vinn"), (f"r{stage}p", f"r{stage}n"),
                [f"d{k}" for k in range(1, 7)], [f"db{k}" for k in range(1, 7)])}

* NEXT STAGE
{next_stage(stage)}

.options method=gear reltol=1e-3 rshunt=1e9 cshunt=1e-16
.control
save v(r{stage}p) v(r{stage}n)
tran 0.1n {stop:.3f}n 0 0.25n
rusage totiter time
set wr_singlescale
set wr_vecnames
let vres = v(r{stage}p) - v(r{stage}n)
let vmode = (v(r{stage}p) + v(r{stage}n)) / 2 - 0.6
wrdata residue.txt vres vmode
.endc
.end
"""
    measured = slice(WARM_CYCLES, WARM_CYCLES + len(TRANSFER_CASES))
    ramp = (starts[-1], ends[-1]) if ramped else None
    return deck, (starts[measured], ends[measured]), ramp


def settling_figures(time, residue, start, end):
    """Final value, step, slew rate and time constant of one amplification phase.

    The step is taken from the residue at the start of the phase, which is not zero: the DAC
    and feedback plates switch at that edge and kick the output. The slew rate is the steepest
    change over 0.5 ns. The time constant comes from the span in which the distance from the
    final value falls from 10 % to 1 % of the step.
    """
    inside = (time >= start) & (time <= end)
    t, v = time[inside], residue[inside]
    if t.size < 10:
        raise BenchError("too few points in an amplification phase")
    final = float(np.interp(end - 0.05, t, v))
    begin = float(np.interp(start, t, v))
    step = final - begin
    if abs(step) < 0.05:
        return final, step, None, None
    grid = np.arange(start, end, 0.05)
    wave = np.interp(grid, t, v)
    slope = np.abs(wave[10:] - wave[:-10]) / 0.5
    slew = float(slope.max())
    distance = np.abs(final - wave) / abs(step)
    try:
        high = grid[np.nonzero(distance > 0.1)[0][-1] + 1]
        low = grid[np.nonzero(distance > 0.01)[0][-1] + 1]
    except IndexError as error:
        raise BenchError("the residue never left its 10 % band") from error
    if low <= high:
        raise BenchError("no settling span between 10 % and 1 %")
    return final, step, slew, (low - high) / math.log(10)


def transfer_figures(path, schedule, ramp=None):
    """Transfer fit and settling of the measured phases; with a ramp phase, also the sampling instant.

    aperture_ns is the instant that the ramp's residue reads back, from the nominal sampling edge
    (negative: earlier).
    """
    data = measure.read_wrdata(path, ["vres", "vmode"])
    time = data["time"] * 1e9
    starts, ends = schedule
    finals, slews, taus, modes = [], [], [], []
    for start, end in zip(starts, ends):
        final, step, slew, tau = settling_figures(time, data["vres"], start, end)
        finals.append(final)
        modes.append(float(np.interp(end - 0.05, time, data["vmode"])))
        if slew is not None and abs(step) > LARGE_STEP:
            slews.append(slew)
            taus.append(tau)
    if not slews:
        raise BenchError("no large step to time the settling")
    volts = np.array([volts for volts, _ in TRANSFER_CASES])
    levels = np.array([level for _, level in TRANSFER_CASES], dtype=float)
    basis = np.column_stack([volts, volts ** 3, -levels, np.ones(volts.size)])
    solution, *_ = np.linalg.lstsq(basis, np.array(finals), rcond=None)
    gain, cubic, step, offset = solution
    fit_error = float(np.abs(basis @ solution - finals).max())
    if fit_error > FIT_LIMIT:
        raise BenchError(f"a residue lies {fit_error * 1e3:.1f} mV off the fitted transfer: not settled")
    figures = {"gain": float(gain), "cubic_per_v2": float(cubic), "dac_v": float(step), "offset_v": float(offset),
               "slew_v_per_ns": float(max(slews)), "tau_ns": float(max(taus)),
               "fit_error_v": fit_error, "mode_v": float(np.mean(modes))}
    if ramp is not None:
        final = settling_figures(time, data["vres"], *ramp)[0]
        held = (final - offset) / gain
        figures["aperture_ns"] = float(held / RAMP_SLOPE)
        if abs(figures["aperture_ns"]) > 5:
            raise BenchError(f"the ramp was sampled {figures['aperture_ns']:.1f} ns from its edge")
    return figures


# NOISE

def noise_deck(stage, preamble_text):
    """Amplification-phase network with static phases, as the loop benches build it, without probes."""
    following = stage + 1
    if stage < 3:
        load = (f"Xnext oap oan n2p n2n n2p n2n n2cm n2cm vrefp vrefn vcmi vcm lo lo lo lo lo lo hi hi hi hi hi hi\n"
                f"+ hi lo hi lo lo hi ibias2 lo hi vdda 0 vdda 0 mdac{following}\n"
                f"Xsub oap oan t3 t5 t7 t9 t11 t13 lo lo s1 s2 s3 s4 s5 s6 sb1 sb2 sb3 sb4 sb5 sb6 vdda 0 vdda 0 sub_adc\n"
                "Ecm2 cm2dc 0 vol='(v(n2p)+v(n2n))/2-v(vcm)'\nRcm2dc cm2dc n2cm 10meg")
    else:
        load = "Xflash oap oan t2 t4 t6 t8 t10 t12 t14 lo lo f1 f2 f3 f4 f5 f6 f7 vdda 0 vdda 0 flash"
    bias_pins = {1: "ibias1 ibias2 vdda", 2: "vdda ibias1 ibias2", 3: "vdda vdda ibias1"}[stage]
    return f"""{preamble_text}
* STATIC PHASES
Vhi hi 0 {{vdd}}
Vlo lo 0 0

* BIAS
Xbias lo hi {bias_pins} vcmi vdda 0 bias
Xwcmi vcmi 0 cparasitic c=30f

* INPUT, DECISIONS AND LADDER
Vin in_src 0 dc 0.6 ac 1
Rinp in_src vinp 50
Rinn in_src vinn 50
Xladder vrefp vrefn lo t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda 0 ladder

* DEVICE UNDER TEST
* Amplification phase held, d1 to d3 high and d4 to d6 low.
Xdut vinp vinn oap oan oap oan cms cms vrefp vrefn vcmi vcm hi hi hi lo lo lo lo lo lo hi hi hi
+ lo hi lo hi hi lo ibias1 lo hi vdda 0 vdda 0 mdac{stage}
Rdcp xdut.sump vcmi 1g
Rdcn xdut.sumn vcmi 1g
Ecm cmdc 0 vol='(v(oap)+v(oan))/2-v(vcm)'
Rcmdc cmdc cms 10meg

* NEXT STAGE
{load}
Xwop oap 0 cparasitic c=20f
Xwon oan 0 cparasitic c=20f

* CAPACITOR UNITS
Vunit unit 0 dc 0.6 ac 1
Xunit unit 0 mdac{stage}_unit
Vhalf half 0 dc 0.6 ac 1
Xhalf half 0 mdac{stage}_half

.control
noise v(oap,oan) vin dec 20 10k 10g
print onoise_total
ac lin 1 1meg 1meg
let unit_f = abs(i(vunit)) / (2 * pi * 1e6)
let half_f = abs(i(vhalf)) / (2 * pi * 1e6)
print unit_f half_f
rusage totiter time
.endc
.end
"""


def printed(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not match:
        raise BenchError(f"no value of {name} in the simulator output")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    return value


def noise_figures(log, gain, temp):
    """Input-referred rms noise of a stage: sampled kT/C of both sides plus the amplifier's output noise.

    Each side samples onto one unit and six halves.
    """
    output = printed(log, "onoise_total")
    capacitance = printed(log, "unit_f") + 6 * printed(log, "half_f")
    if output <= 0 or capacitance <= 0 or gain <= 0:
        raise BenchError("noise or capacitance not positive")
    kelvin = temp + 273.15
    sampled = 2 * BOLTZMANN * kelvin / capacitance
    amplified = (output / gain) ** 2
    return {"noise_v": math.sqrt(sampled + amplified), "sampled_v2": sampled, "amplified_v2": amplified,
            "capacitance_f": capacitance}


# COMPARATOR THRESHOLDS

FAMILIES = {
    # latch, freeze, upper and lower reference taps, ideal upper threshold
    "sub1": ("lat1", "phi2", ("t13", "t3"), MDAC_THRESHOLDS[-1]),
    "sub2": ("lat2", "phi1", ("t13", "t3"), MDAC_THRESHOLDS[-1]),
    "sub3": ("lat1", "phi2", ("t13", "t3"), MDAC_THRESHOLDS[-1]),
    "flash": ("lat2", "phi1", ("t14", "t2"), FLASH_THRESHOLDS[-1]),
}


def threshold_deck(preamble_text, timing, vdd, modes):
    """Outer comparators of each family on a staircase around their thresholds.

    Sub-ADC1 reads the sample-and-hold cell fed through the 50 ohm pins. The later families read
    a source at the output common mode that the MDAC runs gave at the latch instant.
    """
    edges = phase_edges(timing)
    latch_at = {"lat1": edges["lat1"][0], "lat2": edges["lat2"][0]}
    lines, reads = [], {}
    count = len(STAIRCASE_MV) + WARM_CYCLES
    for family, (latch, freeze, (upper, lower), ideal) in FAMILIES.items():
        # cycle 0 is left free, so that every change falls after time zero
        changes = [latch_at[latch] + cycle * PERIOD - 20.0 for cycle in range(1, count + 1)]
        steps = [0.0] * WARM_CYCLES + [step * 1e-3 for step in STAIRCASE_MV]
        freeze_at = edges[freeze][0] if edges[freeze][0] > latch_at[latch] else edges[freeze][0] + PERIOD
        reads[family] = [freeze_at + cycle * PERIOD + 2.0 for cycle in range(WARM_CYCLES + 1, count + 1)]
        lines.append(f"Vstep_{family} step_{family} 0 {staircase(changes, steps, 0.0)}")
        mode = 0.6 + modes.get(family, 0.0)
        for polarity, refs in (("up", (upper, lower)), ("down", (lower, upper))):
            sign = 1 if polarity == "up" else -1
            node = f"{family}_{polarity}"
            lines.append(f"B{node}p {node}_srcp 0 v = {mode} + {sign} * ({ideal} + v(step_{family})) / 2")
            lines.append(f"B{node}n {node}_srcn 0 v = {mode} - {sign} * ({ideal} + v(step_{family})) / 2")
            if family == "sub1":
                lines.append(f"R{node}p {node}_srcp {node}_pinp 50")
                lines.append(f"R{node}n {node}_srcn {node}_pinn 50")
                lines.append(f"Xhold_{node} {node}_pinp {node}_pinn {node}p {node}n phi1e phi1eb lat1 vcmi vdda 0 sample_hold")
            else:
                lines.append(f"R{node}p {node}_srcp {node}p 100")
                lines.append(f"R{node}n {node}_srcn {node}n 100")
            lines.append(f"Xc_{node} {node}p {node}n {refs[0]} {refs[1]} {latch} {freeze} q_{node} qb_{node} vdda 0 vddd 0 "
                         "comparator")
            lines.append(f"Cq_{node} q_{node} 0 4f")
    stop = max(max(times) for times in reads.values()) + 1.0
    names = [f"q_{family}_{polarity}" for family in FAMILIES for polarity in ("up", "down")]
    deck = f"""{preamble_text}
{PHASE_GENERATOR}
{POWER_DOWN}
Xladder vrefp vrefn pd t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda 0 ladder
Xdecp vrefp 0 cap_cmim w=80u l=80u
Xdecn vrefn 0 cap_cmim w=80u l=80u
Xbias pd pdb ib1 ib2 ib3 vcmi vdda 0 bias
Xwcmi vcmi 0 cparasitic c=30f

* COMPARATORS
{chr(10).join(lines)}

.options method=gear reltol=1e-3 rshunt=1e9 cshunt=1e-16
.control
save {' '.join(f'v({name})' for name in names)}
tran 0.1n {stop:.3f}n 0 0.5n
rusage totiter time
set wr_singlescale
set wr_vecnames
wrdata decisions.txt {' '.join(f'v({name})' for name in names)}
.endc
.end
"""
    return deck, reads


def trip_point(levels, vdd, rising=True):
    """Staircase step (mV) midway between the last wrong and the first of the final run of right decisions.

    A decision that flips back within a step or two of the trip point, as the latch's memory of the
    previous cycle gives, counts with the wrong ones.
    """
    high = np.asarray(levels) > vdd / 2
    if not rising:
        high = ~high
    if high[0] or not high[-1]:
        raise BenchError("the comparator does not trip inside the staircase")
    first = int(np.nonzero(~high)[0][-1]) + 1
    step = STAIRCASE_MV[1] - STAIRCASE_MV[0]
    return STAIRCASE_MV[first] - step / 2


def threshold_figures(path, reads, vdd):
    """Threshold error (V) of the upper and lower outer comparators of each family, positive upwards."""
    names = [f"v(q_{family}_{polarity})" for family in FAMILIES for polarity in ("up", "down")]
    data = measure.read_wrdata(path, names)
    time = data["time"] * 1e9
    errors = {}
    for family in FAMILIES:
        for polarity in ("up", "down"):
            levels = np.interp(reads[family], time, data[f"v(q_{family}_{polarity})"])
            # the lower comparator's input falls along the staircase, so its error is the step negated
            if polarity == "up":
                errors[f"{family}_up"] = trip_point(levels, vdd) * 1e-3
            else:
                errors[f"{family}_down"] = -trip_point(levels, vdd, rising=False) * 1e-3
    return errors


def thresholds(family_errors, ideals):
    """Every threshold of a family from its outer two: the error goes linearly with the ideal value."""
    upper_error, lower_error = family_errors
    top = ideals[-1]
    middle = (upper_error + lower_error) / 2
    slope = (upper_error - lower_error) / (2 * top)
    return [ideal + middle + slope * ideal for ideal in ideals]


# PARAMETER FILE

def parameter_lines(stages, noise, family_errors, timing):
    lines = ["# pearl_adc_model parameters from the block runs of the model bench;"
             " the noise values are estimates"]
    for stage in (1, 2, 3):
        figures = stages[stage]
        lines += [f"mdac{stage}_gain {figures['gain']:.9g}",
                  f"mdac{stage}_cubic_per_v2 {figures['cubic_per_v2']:.9g}",
                  f"mdac{stage}_offset_v {figures['offset_v']:.9g}",
                  f"mdac{stage}_dac_v {figures['dac_v']:.9g}",
                  f"mdac{stage}_tau_ns {figures['tau_ns']:.9g}",
                  f"mdac{stage}_slew_v_per_ns {figures['slew_v_per_ns']:.9g}",
                  f"mdac{stage}_noise_v {noise[stage]['noise_v']:.9g}"]
    for stage in (1, 2, 3):
        family = f"sub{stage}"
        values = thresholds((family_errors[f"{family}_up"], family_errors[f"{family}_down"]), MDAC_THRESHOLDS)
        lines += [f"{family}_threshold{k}_v {value:.9g}" for k, value in enumerate(values, start=1)]
    values = thresholds((family_errors["flash_up"], family_errors["flash_down"]), FLASH_THRESHOLDS)
    lines += [f"flash_threshold{k}_v {value:.9g}" for k, value in enumerate(values, start=1)]
    amp_time = min(timing["phi2e_fall"] + PERIOD / 2 - timing["phi2_rise"],
                   timing["phi1e_fall"] + PERIOD / 2 - timing["phi1_rise"])
    sample_delay = timing["phi1e_fall"] + stages[1]["aperture_ns"]
    lines += [f"amp_time_ns {amp_time:.6g}", f"sample_delay_ns {sample_delay:.6g}"]
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """name -> value of a parameter file; a line that is not 'name number' is an error."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: not a 'name number' line") from error
        if fields[0] in values:
            raise BenchError(f"{path}:{number}: {fields[0]} given twice")
        values[fields[0]] = value
    return values


def run_deck(folder, name, deck):
    try:
        log = spice.run(Path(folder), name, deck)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from error
    usage = {}
    for key, pattern in (("iterations", r"Total iterations\s*=\s*(\d+)"),
                         ("cpu_s", r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)")):
        match = re.search(pattern, log)
        usage[key] = float(match.group(1)) if match else math.nan
    return log, usage


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}
