"""Comparator thresholds in the converter's own drive, from the comparator_threshold bench."""

import argparse
import collections
import os
import sys

import numpy as np

from pearl import measure

# Comparators the bench watches: name, clock column, input pair, ideal threshold (V, differential).
WATCHED = [
    ("sub1_high", "lat1", ("holdp", "holdn"), 0.3125),
    ("sub2_high", "lat2", ("r1p", "r1n"), 0.3125),
    ("sub3_high", "lat1", ("r2p", "r2n"), 0.3125),
    ("flash_high", "lat2", ("r3p", "r3n"), 0.375),
    ("quiet_sub", "lat1", ("qp", "qn"), 0.3125),
    ("quiet_flash", "lat1", ("qp", "qn"), 0.375),
]
FAMILIES = ["sub1", "sub2", "sub3", "flash"]
# Sample periods of the deck that set each comparator's input. A residue that passes near a threshold
# elsewhere, as in the periods after power-down while the MDAC common modes still settle, is not used.
SAMPLES = {"sub1_high": (2, 22), "sub2_high": (24, 30), "sub3_high": (31, 37), "flash_high": (38, 44),
           "quiet_sub": (24, 30), "quiet_flash": (38, 44)}
FIRST_CHANGE = 12.5e-9      # the input of sample n changes at this time plus n periods
READ_SPAN = 2.5             # periods from a sample's change to the last latch edge that reads it

LEVELS = (-0.056, -0.040, -0.024, -0.008, 0.008, 0.024, 0.040)   # search levels about each ideal
WINDOW = 0.075              # evaluations within this of the ideal threshold take part in its search
NEIGHBOUR = 0.004           # evaluations this close to either end of the bracket join the interpolation
INPUT_LEAD = 0.1e-9         # the input is read this long before the latch edge, ahead of the kick
PIN_LEAD = 1.5e-9           # the pins' common mode is read while the switches still track
DECIDED = 2e-9              # the latch has settled this long after its clock edge
SETTLE_SPAN = 1e-9          # residue movement over this span before the latch counts as aperture
REGENERATION = 0.8          # regeneration is timed from where the latch outputs' mean falls below this share of vdd
SEARCH = 3e-9               # the growth window lies within this time of that instant
GROWTH_LOW = 1e-3           # growth window, V of latch output difference
GROWTH_HIGH = 0.1           # top of the growth window, share of vdd
PERIOD = 50e-9
CLOCK_START = 10e-9         # first rising clock edge of the deck
RAMP_PERIOD = 23            # the deck's period with the input ramp
BAND = 0.009                # common-mode band of the input pins
BAND_TOLERANCE = 0.003
VCM = 0.6


def columns():
    names = {"lat1", "lat2", "r1p", "r1n", "phi2", "pincm"}
    for name, clock, pair, _ in WATCHED:
        names |= {clock, pair[0], pair[1], f"{name}_outa", f"{name}_outb"}
    return sorted(names)


def regeneration_imbalance(time, outa, outb, start, vdd):
    """Latch imbalance at the start of regeneration, extrapolated back from its exponential growth.

    The latch outputs fall together until the cross-coupled pair takes over, and their difference then
    grows as exp(t / tau). Kickback moves the inputs while the integrating nodes fall, so the imbalance
    is read from the regeneration, which carries all of it, rather than from the integrating nodes.
    """
    mean = (outa + outb) / 2
    difference = outb - outa
    falling = np.nonzero((time > start) & (mean < REGENERATION * vdd))[0]
    if falling.size == 0:
        raise measure.MeasureError(f"no regeneration after {start * 1e9:.2f} ns")
    begin = falling[0]
    if begin == 0:
        raise measure.MeasureError("regeneration at the first sample")
    level = REGENERATION * vdd
    reference = float(time[begin - 1] + (mean[begin - 1] - level) / (mean[begin - 1] - mean[begin])
                      * (time[begin] - time[begin - 1]))
    size = np.abs(difference)
    beyond = np.nonzero((time >= reference) & (time < reference + SEARCH) & (size >= GROWTH_HIGH * vdd))[0]
    if beyond.size == 0:
        raise measure.MeasureError(f"no growth window after {start * 1e9:.2f} ns")
    top = beyond[0]
    sign = np.sign(difference[top])
    signed = sign * difference

    # growth of the decided sign
    # The fit takes the points above the floor after the difference last changed sign, which at ss_cold
    # may begin before the reference. Near the threshold the integrating phase can leave the difference
    # of the other sign when the latch takes over, and the growth after the crossing then gives the
    # small imbalance that decides.
    first = top
    while first - 1 >= 0 and time[first - 1] > start and signed[first - 1] > GROWTH_LOW:
        first -= 1
    window = np.arange(first, top)
    if window.size < 2:
        raise measure.MeasureError(f"growth window too short after {start * 1e9:.2f} ns")
    rate, intercept = np.polyfit(time[window], np.log(signed[window]), 1)
    if rate <= 0:
        raise measure.MeasureError("the latch difference does not grow")
    return float(sign * np.exp(intercept + rate * reference))


def zero_crossing(points):
    """Input at which a straight line through (input, imbalance) points has zero imbalance.

    A larger input must give a larger imbalance, otherwise the points cannot be read.
    """
    if len(points) < 2:
        raise measure.MeasureError(f"{len(points)} evaluation(s) near the threshold, 2 needed")
    inputs = np.array([p[0] for p in points])
    imbalances = np.array([p[1] for p in points])
    if np.ptp(inputs) < 1e-3:
        raise measure.MeasureError("evaluations too close together to fit")
    slope, offset = np.polyfit(inputs, imbalances, 1)
    if slope <= 0:
        raise measure.MeasureError("imbalance does not rise with the input")
    return float(-offset / slope)


Evaluation = collections.namedtuple("Evaluation", "input mode moved imbalance pins high edge note")


def evaluations(data, name, clock, pair, ideal, vdd):
    """Input, common mode, residue movement, imbalance, pin common mode and decision at every clock edge.

    The imbalance is read only near the ideal threshold, since a large overdrive saturates the latch
    before its growth can be fitted. An imbalance that cannot be read is left as None with its reason
    in note, and the evaluation's decision still counts.
    """
    time = data["time"]
    edges = measure.rising_edges(time, data[clock], vdd / 2)
    edges = edges[edges + DECIDED <= time[-1]]
    first, last = SAMPLES[name]
    edges = edges[(edges >= FIRST_CHANGE + first * PERIOD) & (edges <= FIRST_CHANGE + (last + READ_SPAN) * PERIOD)]
    if edges.size == 0:
        raise measure.MeasureError(f"{name}: its clock never rises in samples {first} to {last}")
    plus, minus = data[pair[0]], data[pair[1]]
    difference = plus - minus
    before = edges - INPUT_LEAD
    inputs = measure.sample_at(time, difference, before)
    modes = measure.sample_at(time, (plus + minus) / 2, before)
    moved = inputs - measure.sample_at(time, difference, before - SETTLE_SPAN)
    pins = measure.sample_at(time, data["pincm"], edges - PIN_LEAD)
    outa, outb = data[f"{name}_outa"], data[f"{name}_outb"]
    highs = measure.sample_at(time, outb - outa, edges + DECIDED) > vdd / 2
    rows = []
    for edge, x, mode, move, pin, high in zip(edges, inputs, modes, moved, pins, highs):
        imbalance, note = None, None
        if abs(x - ideal) < WINDOW:
            try:
                imbalance = regeneration_imbalance(time, outa, outb, edge, vdd)
            except measure.MeasureError as error:
                note = str(error)
        rows.append(Evaluation(x, mode, move, imbalance, pin, bool(high), edge, note))
    return rows


def near(rows, ideal, pins=None):
    """Evaluations within the window of a threshold, optionally at one common mode of the pins."""
    return [row for row in rows if abs(row.input - ideal) < WINDOW
            and (pins is None or abs(row.pins - pins) < BAND_TOLERANCE)]


class NotBracketed(measure.MeasureError):
    """Every evaluation near a threshold decided the same way."""


def threshold(rows, ideal, pins=None):
    """Trip point between the highest input that decided low and the lowest that decided high.

    The imbalances read nearest to either end of that bracket are interpolated to zero, and a zero
    outside the bracket means that imbalance and decisions disagree.
    """
    used = near(rows, ideal, pins)
    if len(used) < len(LEVELS):
        raise measure.MeasureError(f"{len(used)} evaluation(s) near {ideal * 1e3:.1f} mV, "
                                   f"the deck places {len(LEVELS)}")
    highs = [row.input for row in used if row.high]
    lows = [row.input for row in used if not row.high]
    if not highs or not lows:
        way = "low" if not highs else "high"
        inputs = ", ".join(f"{row.input * 1e3:.1f}" for row in sorted(used, key=lambda row: row.input))
        raise NotBracketed(f"not bracketed, every evaluation near {ideal * 1e3:.1f} mV decided {way} "
                           f"(inputs {inputs} mV)")
    low, high = max(lows), min(highs)
    if low > high:
        raise measure.MeasureError(f"decisions near {ideal * 1e3:.1f} mV do not follow the input")

    # interpolation
    # An evaluation whose imbalance was not read still bounds the bracket by its decision, and the
    # next one read on its side takes its place in the interpolation.
    read = [row for row in used if row.imbalance is not None]
    read_lows = [row.input for row in read if not row.high]
    read_highs = [row.input for row in read if row.high]
    if not read_lows or not read_highs:
        side = "low" if not read_lows else "high"
        raise measure.MeasureError(f"no imbalance read on the {side} side of {ideal * 1e3:.1f} mV")
    ends = [row for row in read if (row.input >= max(read_lows) - NEIGHBOUR if not row.high
                                    else row.input <= min(read_highs) + NEIGHBOUR)]
    found = zero_crossing([(row.input, row.imbalance) for row in ends])
    if not low <= found <= high:
        raise measure.MeasureError(f"imbalance gives {found * 1e3:.1f} mV, outside the decisions' bracket "
                                   f"{low * 1e3:.1f} to {high * 1e3:.1f} mV")
    return found


def aperture(data, vdd):
    """Sub-ADC1 hold against MDAC1's own sample, from the ramp evaluation.

    With every stage-1 decision at zero, MDAC1's residue at the end of its amplification phase is
    four times what it sampled.
    """
    time = data["time"]
    latches = measure.rising_edges(time, data["lat1"], vdd / 2)
    falls = measure.rising_edges(time, -data["phi2"], -vdd / 2)
    start = CLOCK_START + RAMP_PERIOD * PERIOD
    latches = latches[(latches > start) & (latches < start + PERIOD)]
    if latches.size == 0 or falls.size == 0:
        raise measure.MeasureError("no stage-1 latch or amplification phase in the ramp period")
    latch = latches[0]
    ends = falls[falls > latch]
    if ends.size == 0:
        raise measure.MeasureError("the last amplification phase does not end")
    hold = measure.sample_at(time, data["holdp"] - data["holdn"], [latch - INPUT_LEAD])[0]
    residue = measure.sample_at(time, data["r1p"] - data["r1n"], [ends[0] - 0.2e-9])[0]
    return float(hold - residue / 4)


def figures(data, vdd, misses=None, notes=None):
    """Every figure whose threshold searches found their trip points.

    A figure fed by a search that failed, for example one that every evaluation decided one way, is
    left out, and the reason is appended to misses, so that its row reads as not measured. Every
    evaluation near a threshold whose imbalance could not be read is appended to notes.
    """
    misses = [] if misses is None else misses
    notes = [] if notes is None else notes
    rows = {name: evaluations(data, name, clock, pair, ideal, vdd) for name, clock, pair, ideal in WATCHED}
    ideal = {name: value for name, _, _, value in WATCHED}
    for name in rows:
        for row in near(rows[name], ideal[name]):
            if row.note is not None:
                notes.append(f"{name} at {row.edge * 1e9:.2f} ns, input {row.input * 1e3:.1f} mV: {row.note}")
    out = {}

    def searched(name, pins=None):
        try:
            return threshold(rows[name], ideal[name], pins)
        except measure.MeasureError as error:
            misses.append(f"{name}: {error}")
            return None

    # sub-ADC1 at both ends of the pins' common-mode band gives the slope against the hold's mode
    target = ideal["sub1_high"]
    band = {}
    for key, pins in (("low", VCM - BAND), ("high", VCM + BAND)):
        band[key] = searched("sub1_high", pins)
        if band[key] is not None:
            out[f"sub1_band_{key}_mv"] = (band[key] - target) * 1e3
    slope = None
    if band["low"] is not None and band["high"] is not None:
        low_mode = np.mean([row.mode for row in near(rows["sub1_high"], target, VCM - BAND)])
        high_mode = np.mean([row.mode for row in near(rows["sub1_high"], target, VCM + BAND)])
        if high_mode - low_mode < BAND:
            raise measure.MeasureError("the hold's common mode does not follow the pins")
        slope = (band["high"] - band["low"]) / (high_mode - low_mode) / target

    offset = {}
    for family, name in (("sub", "quiet_sub"), ("flash", "quiet_flash")):
        found = searched(name)
        offset[family] = None if found is None else found - ideal[name]

    for family in FAMILIES:
        worst = {}
        lost = set()
        for name in [watched[0] for watched in WATCHED if watched[0].startswith(family + "_")]:
            target = ideal[name]
            pins = VCM if family == "sub1" else None
            found = searched(name, pins)
            used = near(rows[name], target, pins)
            if not used:
                lost |= {"offset", "cm", "kick", "aperture", "error", "mode"}
                continue
            common = float(np.mean([row.mode for row in used]))
            cell = offset["flash" if family == "flash" else "sub"]
            terms = {}
            if slope is None:
                lost |= {"cm", "kick"}
            else:
                terms["cm"] = slope * target * (common - VCM)
            if cell is None:
                lost |= {"offset", "kick"}
            else:
                terms["offset"] = cell * np.sign(target)
            if found is None:
                lost |= {"kick", "error"}
            else:
                terms["error"] = found - target
                if "offset" in terms and "cm" in terms:
                    terms["kick"] = found - target - terms["offset"] - terms["cm"]
            if family != "sub1":
                terms["aperture"] = max((row.moved for row in used), key=abs)
            terms["mode"] = max((row.mode - VCM for row in used), key=abs)
            for key, value in terms.items():
                if key not in worst or abs(value) > abs(worst[key]):
                    worst[key] = value
        if family == "sub1":
            worst["aperture"] = aperture(data, vdd)
        for key in ("offset", "cm", "kick", "aperture", "error", "mode"):
            if key in worst and key not in lost:
                out[f"{family}_{key}_mv"] = worst[key] * 1e3
    if slope is not None:
        out["cm_slope_pct_per_mv"] = slope * 1e-3 * 100
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pearl.threshold")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    args = parser.parse_args(argv)
    misses, notes = [], []
    try:
        data = measure.read_wrdata(os.path.join(args.dir, "threshold.txt"), columns())
        result = figures(data, args.vdd, misses, notes)
    except measure.MeasureError as error:
        print(f"comparator_threshold: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"comparator_threshold: imbalance not read, decision kept: {note}", file=sys.stderr)
    for miss in misses:
        print(f"comparator_threshold: search failed, its figures are left out: {miss}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
