import numpy as np

from pearl import trace

PERIOD = 50e-9
STEP = 0.1e-9
VDD = 1.2
FULL = trace.FULL_SCALE


def held(time, values, start):
    """Values that change at start + k PERIOD and hold for a period (values[0] before the first)."""
    index = np.floor((time - start) / PERIOD).astype(int)
    return np.asarray(values, dtype=float)[np.clip(index, 0, len(values) - 1)]


def phase(time, rise, fall):
    offset = np.mod(time, PERIOD)
    return np.where((offset >= rise) & (offset < fall), VDD, 0.0)


def thermometer(volts, thresholds, shift):
    return np.asarray(volts)[:, None] > (thresholds + shift)


def pipeline(inputs, shift1=0.0, sign=1.0):
    """A pipeline record with the converter's phase order, times in ns from the period start."""
    count = len(inputs)
    time = np.arange(0, (count + 4) * PERIOD, STEP)
    ns = 1e-9
    data = {"time": time,
            "phi1": phase(time, 2 * ns, 25.5 * ns), "phi1e": phase(time, 2 * ns, 25.2 * ns),
            "phi2": phase(time, 27 * ns, 49.5 * ns), "phi2e": phase(time, 27 * ns, 49.2 * ns),
            "lat1": phase(time, 25.3 * ns, 50 * ns), "lat2": np.where(
                (np.mod(time, PERIOD) >= 49.3 * ns) | (np.mod(time, PERIOD) < 27 * ns), VDD, 0.0)}

    shifts = np.zeros(6)
    shifts[5] = shift1
    x1 = np.asarray(inputs, dtype=float)
    d1 = thermometer(x1, trace.MDAC_THRESHOLDS, shifts)
    r1 = sign * trace.ideal_residue(x1, d1.sum(axis=1))
    d2 = thermometer(r1, trace.MDAC_THRESHOLDS, 0.0)
    r2 = trace.ideal_residue(r1, d2.sum(axis=1))
    d3 = thermometer(r2, trace.MDAC_THRESHOLDS, 0.0)
    r3 = trace.ideal_residue(r2, d3.sum(axis=1))
    f = thermometer(r3, trace.FLASH_THRESHOLDS, 0.0)

    data["holdp"] = 0.6 + held(time, x1, 25.2 * ns) / 2
    data["holdn"] = 0.6 - held(time, x1, 25.2 * ns) / 2
    for name, values, start in (("r1", r1, 28 * ns), ("r2", r2, 53 * ns), ("r3", r3, 78 * ns)):
        data[f"{name}p"] = 0.6 + held(time, values, start) / 2
        data[f"{name}n"] = 0.6 - held(time, values, start) / 2
    for stage, bits, start in (("s1", d1, 25.8 * ns), ("s2", d2, 49.8 * ns), ("s3", d3, 75.8 * ns)):
        for k in range(6):
            data[f"{stage}_{k + 1}"] = VDD * held(time, bits[:, k], start)
    for k in range(7):
        data[f"f{k + 1}"] = VDD * held(time, f[:, k], 99.8 * ns)
    return data




def write_trace(path, data):
    """The record in the trace file's own columns."""
    table = np.column_stack([data["time"]] + [data[name] for name in trace.NODE])
    np.savetxt(path, table, header="time " + " ".join(trace.COLUMNS), comments="")


def write_vcd(path, signals, timescale="1 fs"):
    """A value change dump as ngspice's eprvcd writes it: signals maps a name to (time, value) pairs."""
    unit = {"1 fs": 1e-15, "1 ps": 1e-12}[timescale]
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$date December 20, 2026 $end", "$version ngspice 45 $end", f"$timescale {timescale} $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{changes[0][1]}{codes[name]}" for name, changes in signals.items()]
    lines.append("$end")
    events = sorted((time, name, value) for name, changes in signals.items() for time, value in changes[1:])
    now = None
    for time, name, value in events:
        stamp = round(time / unit)
        if stamp != now:
            lines.append(f"#{stamp}")
            now = stamp
        lines.append(f"{value}{codes[name]}")
    path.write_text("\n".join(lines) + "\n")


def write_code_dump(path, codes, rise=28e-9, unknown_bit=None, timescale="1 fs"):
    """The logic's clock and code as eprvcd writes them: the clock rises at rise + k PERIOD and the
    code changes 1 ns after each rise; unknown_bit reads x throughout."""
    clock = [(0.0, 0)]
    for cycle in range(len(codes)):
        clock += [(cycle * PERIOD + rise, 1), (cycle * PERIOD + rise + PERIOD / 2, 0)]
    signals = {"dclk": clock}
    for weight in range(9):
        signals[f"dc{weight}"] = [(0.0, 0)] + [
            (cycle * PERIOD + rise + 1e-9, "x" if weight == unknown_bit else (code >> weight) & 1)
            for cycle, code in enumerate(codes)]
    write_vcd(path, signals, timescale)
