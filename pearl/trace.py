"""Stage-by-stage record of a whole-converter run: each stage's input, decisions and residue."""

import numpy as np

from pearl import measure

FULL_SCALE = 0.5                 # differential, volts
GAIN = 4
MDAC_THRESHOLDS = np.array([-5, -3, -1, 1, 3, 5]) * FULL_SCALE / 8
FLASH_THRESHOLDS = np.array([-3, -2, -1, 0, 1, 2, 3]) * FULL_SCALE / 4
DECISION_DELAY = 1e-9            # freeze edge to a stable decision


def first_after(edges, instants):
    """For each instant, the first edge after it (NaN where there is none)."""
    index = np.searchsorted(edges, instants, side="right")
    out = np.full(len(instants), np.nan)
    inside = index < edges.size
    out[inside] = edges[index[inside]]
    return out


def falling_edges(time, signal, threshold):
    return measure.rising_edges(time, -signal, -threshold)


def ideal_residue(volts, count):
    """Residue of a 2.5-bit MDAC with gain 4 and thermometer count 0 to 6."""
    return GAIN * volts - (count - 3) * FULL_SCALE


def implied_threshold_error(volts, decisions, thresholds):
    """Least threshold shift that explains each conversion's decisions, worst over the record.

    A comparator that reads high below its threshold (or low above it) must have moved by at
    least the distance from its threshold to the input. decisions has one row per conversion.
    """
    volts = np.asarray(volts, dtype=float)[:, None]
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.shape != (volts.shape[0], len(thresholds)):
        raise measure.MeasureError("decisions do not match the inputs or the thresholds")
    wrong_high = decisions & (volts < thresholds)
    wrong_low = ~decisions & (volts > thresholds)
    distance = np.abs(volts - thresholds)
    misses = np.where(wrong_high | wrong_low, distance, 0.0)
    return float(misses.max()) if misses.size else 0.0


def decisions_at(time, waveforms, instants, vdd):
    """Decision bits (True high) at each instant; a level between 10 % and 90 % of vdd is an error."""
    levels = np.array([measure.sample_at(time, wave, instants) / vdd for wave in waveforms]).T
    if np.any((levels > 0.1) & (levels < 0.9)):
        raise measure.MeasureError("a decision is between the logic levels at its reading")
    return levels > 0.5


def stage_record(time, latch, freeze, handover, volts, decisions, residue, vdd, sampling=None):
    """Input, thermometer decisions and residue of one stage, one row per conversion.

    latch: rising edges where the comparators fire and the input is read.
    freeze: rising edges after which the frozen decisions are read.
    handover: falling edges where the next stage samples the residue (None for the flash).
    sampling: falling edges where this stage's MDAC takes its input. The MDAC2 and MDAC3 feedback
    opens before the next latch, so the residue that feeds them has moved by then; their transfer is
    taken from the input at the sampling edge nearest each latch (record "sampled"), which may come
    just before or just after it.
    """
    frozen = first_after(freeze, latch)
    keep = ~np.isnan(frozen) & (frozen + DECISION_DELAY <= time[-1])
    if sampling is not None:
        if sampling.size < 2:
            raise measure.MeasureError("too few sampling edges in the record")
        after = np.clip(np.searchsorted(sampling, latch), 1, sampling.size - 1)
        nearest = np.where(latch - sampling[after - 1] <= sampling[after] - latch, after - 1, after)
    if handover is not None:
        taken = first_after(handover, frozen)
        keep &= ~np.isnan(taken)
        taken = taken[keep]
    latch, frozen = latch[keep], frozen[keep]
    if latch.size == 0:
        raise measure.MeasureError("no whole conversion in the record")
    record = {
        "input": measure.sample_at(time, volts, latch),
        "decisions": decisions_at(time, decisions, frozen + DECISION_DELAY, vdd),
    }
    if sampling is not None:
        record["sampled"] = measure.sample_at(time, volts, sampling[nearest[keep]])
    if handover is not None:
        record["residue"] = measure.sample_at(time, residue, taken)
    return record


def transfer_fit(volts, count, residue):
    """Gain and DAC step of residue = gain volts - step (count - 3) + offset, by least squares."""
    volts = np.asarray(volts, dtype=float)
    count = np.asarray(count, dtype=float)
    if np.unique(count).size < 2 or volts.size < 4:
        raise measure.MeasureError("too few codes or conversions to fit gain and DAC step")
    basis = np.column_stack([volts, -(count - 3), np.ones(volts.size)])
    (gain, step, offset), *_ = np.linalg.lstsq(basis, np.asarray(residue, dtype=float), rcond=None)
    return gain, step, offset


def stage_figures(name, record, thresholds):
    """Overrange count, worst residue, transfer errors, and worst implied threshold error."""
    count = record["decisions"].sum(axis=1)
    figures = {
        f"{name}_threshold_error_mv":
            1e3 * implied_threshold_error(record["input"], record["decisions"], thresholds),
    }
    if "residue" in record:
        residue = record["residue"]
        sampled = record.get("sampled", record["input"])
        gain, step, offset = transfer_fit(sampled, count, residue)
        figures[f"{name}_residue_max_v"] = float(np.abs(residue).max())
        figures[f"{name}_residue_error_mv"] = \
            1e3 * float(np.abs(residue - ideal_residue(sampled, count)).max())
        figures[f"{name}_gain_error_pct"] = 100 * (gain / GAIN - 1)
        figures[f"{name}_dac_step_error_pct"] = 100 * (step / FULL_SCALE - 1)
        figures[f"{name}_offset_mv"] = 1e3 * offset
        figures[f"{name}_overrange"] = int(np.sum(np.abs(residue) > FULL_SCALE))
    return figures


def pipeline_figures(data, vdd, skip):
    """Figures of every stage from a trace record. Stage 1 leaves out conversions that latch before
    skip, and each later stage starts at the first latch after the previous stage's first, so every
    stage sees the same samples."""
    time = data["time"]
    half = vdd / 2
    lat1 = measure.rising_edges(time, data["lat1"], half)
    lat2 = measure.rising_edges(time, data["lat2"], half)
    phi1 = measure.rising_edges(time, data["phi1"], half)
    phi2 = measure.rising_edges(time, data["phi2"], half)
    sample1 = falling_edges(time, data["phi1e"], half)
    sample2 = falling_edges(time, data["phi2e"], half)

    hold = data["holdp"] - data["holdn"]
    r1 = data["r1p"] - data["r1n"]
    r2 = data["r2p"] - data["r2n"]
    r3 = data["r3p"] - data["r3n"]
    bits = {stage: [data[f"{stage}_{k}"] for k in range(1, 7)] for stage in ("s1", "s2", "s3")}
    flash = [data[f"f{k}"] for k in range(1, 8)]

    # first latch of each stage
    latches = []
    start = skip
    for edges in (lat1, lat2, lat1, lat2):
        edges = edges[edges > start]
        if edges.size == 0:
            raise measure.MeasureError("no whole conversion in the record")
        latches.append(edges)
        start = edges[0]

    figures = {}
    figures.update(stage_figures("stage1", stage_record(time, latches[0], phi2, sample2, hold, bits["s1"], r1, vdd),
                                 MDAC_THRESHOLDS))
    figures.update(stage_figures("stage2", stage_record(time, latches[1], phi1, sample1, r1, bits["s2"], r2, vdd,
                                                        sampling=sample2), MDAC_THRESHOLDS))
    figures.update(stage_figures("stage3", stage_record(time, latches[2], phi2, sample2, r2, bits["s3"], r3, vdd,
                                                        sampling=sample1), MDAC_THRESHOLDS))
    figures.update(stage_figures("flash", stage_record(time, latches[3], phi1, None, r3, flash, None, vdd),
                                 FLASH_THRESHOLDS))
    return figures


# COLUMNS OF THE TRACE FILE

NODE = {"lat1": "xadc.lat1", "lat2": "xadc.lat2", "phi1": "xadc.phi1", "phi2": "xadc.phi2",
        "phi1e": "xadc.phi1e", "phi2e": "xadc.phi2e", "holdp": "xadc.holdp", "holdn": "xadc.holdn",
        "r1p": "xadc.r1p", "r1n": "xadc.r1n", "r2p": "xadc.r2p", "r2n": "xadc.r2n",
        "r3p": "xadc.r3p", "r3n": "xadc.r3n"}
NODE.update({f"s{stage}_{k}": f"s{stage}_{k}" for stage in (1, 2, 3) for k in range(1, 7)})
NODE.update({f"f{k}": f"f{k}" for k in range(1, 8)})
COLUMNS = [f"v({node})" for node in NODE.values()]


def read_trace(path):
    data = measure.read_wrdata(path, COLUMNS)
    out = {"time": data["time"]}
    for name, node in NODE.items():
        out[name] = data[f"v({node})"]
    return out
