"""Figures computed from simulator output: spectra, settling, wake-up and supply current."""

import math
import re

import numpy as np


class MeasureError(RuntimeError):
    """A waveform or code record that cannot give the figure asked for."""


TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested names plus 'time'.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: no wrdata header starting with time")
    if not rows:
        raise MeasureError(f"{path}: no samples")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsable sample line") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged table")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    out = {"time": columns["time"]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: no column {name}")
        out[name] = columns[key]
    if np.any(np.diff(out["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return out


# CODES FROM THE LOGIC

def rising_edges(time, signal, threshold):
    """Times where signal crosses threshold upwards, linearly interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, signal, instants):
    """Signal value at each instant (linear interpolation inside the record)."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the record")
    return np.interp(instants, time, signal)


def read_vcd(path, names):
    """One-bit signals of a value change dump, as ngspice's eprvcd writes them.

    Returns a dict of (change times, values) keyed by name, with x and z as NaN.
    """
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    scale, codes, position = None, {}, 0
    while position < len(words) and words[position] != "$enddefinitions":
        word = words[position]
        end = words.index("$end", position) if "$end" in words[position:] else len(words)
        body = words[position + 1:end]
        if word == "$timescale":
            match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(body))
            if not match:
                raise MeasureError(f"{path}: unreadable timescale {' '.join(body)}")
            scale = int(match.group(1)) * TIME_UNITS[match.group(2)]
        elif word == "$var":
            if len(body) < 4 or body[1] != "1":
                raise MeasureError(f"{path}: unreadable variable {' '.join(body)}")
            codes[body[2]] = body[3]
        position = end + 1
    if scale is None or position >= len(words):
        raise MeasureError(f"{path}: no timescale or no definitions")

    changes = {name: ([], []) for name in codes.values()}
    now = None
    for word in words[position + 2:]:
        if word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#"):
            try:
                now = int(word[1:]) * scale
            except ValueError as error:
                raise MeasureError(f"{path}: unreadable time {word}") from error
            continue
        value, code = word[0].lower(), word[1:]
        if value not in "01xz" or code not in codes:
            raise MeasureError(f"{path}: unreadable change {word}")
        times, values = changes[codes[code]]
        times.append(0.0 if now is None else now)
        values.append(float(value) if value in "01" else math.nan)

    out = {}
    for name in names:
        if name not in changes or not changes[name][0]:
            raise MeasureError(f"{path}: no signal {name}")
        out[name] = tuple(np.array(column) for column in changes[name])
    return out


def value_at(change, instants):
    """Value of a signal of read_vcd at each instant; NaN before its first change."""
    times, values = change
    index = np.searchsorted(times, instants, side="right") - 1
    return np.where(index >= 0, values[np.maximum(index, 0)], math.nan)


def code_updates(signals, clock, bits, settle):
    """Output code settle after each rising clock edge but the last.

    bits names the code bits, least significant first. The dump holds no end time, so the last
    edge is left out. A code with an unknown bit is NaN, and each figure refuses a NaN it would use.
    """
    times, values = signals[clock]
    rises = np.nonzero((values[1:] == 1) & (values[:-1] == 0))[0] + 1
    edges = times[rises][:-1]
    if edges.size == 0:
        raise MeasureError("no clock edge in the record")
    codes = np.zeros(edges.size)
    for weight, bit in enumerate(bits):
        codes += value_at(signals[bit], edges + settle) * 2.0 ** weight
    return edges, codes


# SPECTRUM

def sndr_sfdr(codes, signal_bin):
    """SNDR and SFDR in dB of a coherently sampled record (no window).

    DC is left out; every other bin but the signal counts as noise and distortion.
    """
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if np.isnan(codes).any():
        raise MeasureError("unknown code in the record")
    if count < 8 or not 0 < signal_bin < count // 2:
        raise MeasureError("record too short or signal bin out of range")
    if math.gcd(signal_bin, count) != 1:
        raise MeasureError("signal bin shares a factor with the record length")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[signal_bin]
    rest = np.delete(spectrum[1:], signal_bin - 1)
    if signal <= 0 or rest.sum() <= 0:
        raise MeasureError("no signal or an exact record: SNDR undefined")
    sndr = 10 * math.log10(signal / rest.sum())
    sfdr = 10 * math.log10(signal / rest.max())
    return sndr, sfdr


# SUPPLY CURRENT

def average_over_cycles(time, current, start, period, cycles):
    """Mean of a current over a whole number of clock periods from start (trapezoids)."""
    if cycles < 1 or period <= 0:
        raise MeasureError("need at least one whole cycle")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError("averaging window outside the record")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate((sample_at(time, current, [start]), current[inside],
                        sample_at(time, current, [stop])))
    return np.trapezoid(i, t) / (stop - start)


# SETTLING

def settling_error(cases, early, final):
    """Worst distance between a residue at 'early' and at 'final' over all cases.

    cases is a list of (time, residue) pairs, one per input, with time measured from
    the start of the amplification phase.
    """
    if not cases:
        raise MeasureError("no settling case")
    worst = None
    for time, residue in cases:
        at_early, at_final = sample_at(time, residue, [early, final])
        error = abs(at_early - at_final)
        worst = error if worst is None else max(worst, error)
    return worst


# WAKE-UP

def wake_settle_time(update_times, codes, release, reference, band):
    """Release to the output update that starts the final run of codes within band of reference.

    A record whose last code is outside the band never settled and is an error.
    """
    update_times = np.asarray(update_times, dtype=float)
    codes = np.asarray(codes, dtype=float)
    after = update_times > release
    update_times, codes = update_times[after], codes[after]
    if codes.size == 0:
        raise MeasureError("no output update after release")
    if np.isnan(codes).any():
        raise MeasureError("unknown code after release")
    good = np.abs(codes - reference) <= band
    if not good[-1]:
        raise MeasureError("the last code is outside the band: never settled")
    bad = np.nonzero(~good)[0]
    first_good = 0 if bad.size == 0 else bad[-1] + 1
    return update_times[first_good] - release


def checked_reference(codes, ideal, band):
    """Mean of a settled record's codes, refused where it is off the ideal code by more than band."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0 or np.isnan(codes).any():
        raise MeasureError("no settled codes, or an unknown one")
    reference = codes.mean()
    if abs(reference - ideal) > band:
        raise MeasureError(f"settled code {reference:.2f} is {reference - ideal:+.2f} LSB off the ideal {ideal}")
    return reference
