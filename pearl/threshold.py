"""Comparator thresholds in the converter's own drive, from the comparator_threshold bench."""

import argparse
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

WINDOW = 0.045              # events within this of the ideal threshold take part in the fit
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
RAMP_PERIOD = 8             # the deck's period with the input ramp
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
    # the growth window ends where the difference leaves the small-signal range and reaches back over
    # the points of the same sign above the floor, which at ss_cold may begin before the reference
    beyond = np.nonzero((time >= reference) & (time < reference + SEARCH) & (size >= GROWTH_HIGH * vdd))[0]
    if beyond.size == 0:
        raise measure.MeasureError(f"no growth window after {start * 1e9:.2f} ns")
    last = beyond[0] - 1
    first = last
    while (first - 1 >= 0 and time[first - 1] > start and size[first - 1] > GROWTH_LOW
           and np.sign(difference[first - 1]) == np.sign(difference[last])):
        first -= 1
    window = np.arange(first, last + 1)
    if window.size < 2 or size[last] <= GROWTH_LOW:
        raise measure.MeasureError(f"growth window too short after {start * 1e9:.2f} ns")
    rate, intercept = np.polyfit(time[window], np.log(size[window]), 1)
    if rate <= 0:
        raise measure.MeasureError("the latch difference does not grow")
    sign = np.sign(difference[window[-1]])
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


def evaluations(data, name, clock, pair, ideal, vdd):
    """(input, common mode, residue movement, imbalance, pin common mode, decision) at every clock edge.

    The imbalance is read only near the ideal threshold, since a large overdrive saturates the latch
    before its growth can be fitted.
    """
    time = data["time"]
    edges = measure.rising_edges(time, data[clock], vdd / 2)
    edges = edges[edges + DECIDED <= time[-1]]
    if edges.size == 0:
        raise measure.MeasureError(f"{name}: its clock never rises")
    plus, minus = data[pair[0]], data[pair[1]]
    difference = plus - minus
    before = edges - INPUT_LEAD
    inputs = measure.sample_at(time, difference, before)
    modes = measure.sample_at(time, (plus + minus) / 2, before)
    moved = inputs - measure.sample_at(time, difference, before - SETTLE_SPAN)
    pins = measure.sample_at(time, data["pincm"], edges - PIN_LEAD)
    outa, outb = data[f"{name}_outa"], data[f"{name}_outb"]
    imbalances = [regeneration_imbalance(time, outa, outb, edge, vdd) if abs(x - ideal) < WINDOW else None
                  for edge, x in zip(edges, inputs)]
    highs = measure.sample_at(time, outb - outa, edges + DECIDED) > vdd / 2
    return list(zip(inputs, modes, moved, imbalances, pins, highs))


def near(rows, ideal, pins=None):
    """Evaluations within the window of a threshold, optionally at one common mode of the pins."""
    return [row for row in rows if abs(row[0] - ideal) < WINDOW
            and (pins is None or abs(row[4] - pins) < BAND_TOLERANCE)]


class NotBracketed(measure.MeasureError):
    """Every evaluation near a threshold decided the same way."""


def threshold(rows, ideal, pins=None):
    """Trip point from the evaluations near a threshold, which must lie between two of them."""
    used = near(rows, ideal, pins)
    if not used:
        raise measure.MeasureError("no evaluation near the threshold")
    highs = [row[0] for row in used if row[5]]
    lows = [row[0] for row in used if not row[5]]
    if not highs or not lows:
        way = "low" if not highs else "high"
        inputs = ", ".join(f"{row[0] * 1e3:.1f}" for row in used)
        raise NotBracketed(f"every evaluation near {ideal * 1e3:.1f} mV decided {way} (inputs {inputs} mV)")
    if max(lows) > min(highs):
        raise measure.MeasureError("decisions do not follow the input")
    found = zero_crossing([(row[0], row[3]) for row in used])
    return min(max(found, max(lows)), min(highs))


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


def figures(data, vdd, misses=None):
    """Every figure whose threshold search brackets its trip point.

    A figure fed by a search that every evaluation decided one way is left out, and its reason is
    appended to misses, so that its row reads as not measured.
    """
    misses = [] if misses is None else misses
    rows = {name: evaluations(data, name, clock, pair, ideal, vdd) for name, clock, pair, ideal in WATCHED}
    ideal = {name: value for name, _, _, value in WATCHED}
    out = {}

    def searched(name, pins=None):
        try:
            return threshold(rows[name], ideal[name], pins)
        except NotBracketed as error:
            misses.append(f"{name}: {error}")
            return None

    # sub-ADC1 at both ends of the pins' common-mode band gives the slope against the hold's mode
    target = ideal["sub1_high"]
    for key, pins in (("sub1_band_low_mv", VCM - BAND), ("sub1_band_high_mv", VCM + BAND)):
        found = searched("sub1_high", pins)
        if found is not None:
            out[key] = (found - target) * 1e3
    # the slope is fitted to the imbalance even where the decisions do not straddle the threshold
    low_end, high_end = (zero_crossing([(row[0], row[3]) for row in near(rows["sub1_high"], target, pins)])
                         for pins in (VCM - BAND, VCM + BAND))
    low_mode = np.mean([row[1] for row in near(rows["sub1_high"], target, VCM - BAND)])
    high_mode = np.mean([row[1] for row in near(rows["sub1_high"], target, VCM + BAND)])
    if high_mode - low_mode < BAND:
        raise measure.MeasureError("the hold's common mode does not follow the pins")
    slope = (high_end - low_end) / (high_mode - low_mode) / target

    offset = {}
    for family, name in (("sub", "quiet_sub"), ("flash", "quiet_flash")):
        found = searched(name)
        offset[family] = None if found is None else found - ideal[name]

    for family in FAMILIES:
        worst = {"offset": 0.0, "cm": 0.0, "kick": 0.0, "aperture": 0.0, "error": 0.0}
        lost = set()
        mode = 0.0
        for name in [watched[0] for watched in WATCHED if watched[0].startswith(family + "_")]:
            target = ideal[name]
            pins = VCM if family == "sub1" else None
            found = searched(name, pins)
            used = near(rows[name], target, pins)
            if not used:
                raise measure.MeasureError(f"{name}: no evaluation near the threshold")
            common = float(np.mean([row[1] for row in used]))
            cell = offset["flash" if family == "flash" else "sub"]
            shift = slope * target * (common - VCM)
            terms = {"cm": shift}
            if cell is None:
                lost |= {"offset", "kick"}
            else:
                terms["offset"] = cell * np.sign(target)
            if found is None:
                lost |= {"kick", "error"}
            else:
                terms["error"] = found - target
                if cell is not None:
                    terms["kick"] = found - target - terms["offset"] - shift
            if family != "sub1":
                terms["aperture"] = max((row[2] for row in used), key=abs)
            worst_mode = max((row[1] - VCM for row in used), key=abs)
            if abs(worst_mode) > abs(mode):
                mode = worst_mode
            for key, value in terms.items():
                if abs(value) > abs(worst[key]):
                    worst[key] = value
        if family == "sub1":
            worst["aperture"] = aperture(data, vdd)
        for key, value in worst.items():
            if key not in lost:
                out[f"{family}_{key}_mv"] = value * 1e3
        out[f"{family}_mode_mv"] = mode * 1e3
    out["cm_slope_pct_per_mv"] = slope * 1e-3 * 100
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pearl.threshold")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    args = parser.parse_args(argv)
    misses = []
    try:
        data = measure.read_wrdata(os.path.join(args.dir, "threshold.txt"), columns())
        result = figures(data, args.vdd, misses)
    except measure.MeasureError as error:
        print(f"comparator_threshold: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"comparator_threshold: not bracketed, its figures are left out: {miss}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
