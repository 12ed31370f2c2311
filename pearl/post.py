"""Figures of the whole-converter and MDAC1 benches, from the files their decks write."""

import argparse
import glob
import math
import os
import sys

import numpy as np

from pearl import leakage, measure, trace

PERIOD = 50e-9
CODE_BITS = [f"dc{index}" for index in range(9)]
CODE_SETTLE = 5e-9          # clk_dig edge to a stable code at the logic outputs
LSB_BAND = 4
STEADY_CODES = 8           # adc_wake: codes at the end of the record taken as steady state
SIGNAL_BIN = 29
TONE_BIN = 13                  # adc_tone: 4.0625 MHz
RECORD = 64
OFF_TABLE = "build/tables/off_ff_hot.csv"
TRANSFER_START = 8 * PERIOD   # mdac_transfer: the staircase starts after eight cycles
LATCH_TO_CODE = 2.5 * PERIOD   # stage-1 latch to the clk_dig edge of its code: 2.08 periods at tt
DAC_STEP = 0.5              # residue step of one DAC level, differential volts
DECISION_READ = 2e-9        # stage 1 decisions are read this long into the amplification phase
SUPPLY_SHARES = {"panalog": "power_analog_mw", "pdigital": "power_digital_mw",
                 "preference": "power_reference_mw"}
SETTLE_DECISIONS = [f"s1_{index}" for index in range(1, 7)]   # mdac1_settle: the real sub-ADC1
STEP_DECISIONS = [f"d{index}" for index in range(1, 7)]       # mdac1_step: the bench's own


def codes_of(path):
    signals = measure.read_vcd(path, ["dclk"] + CODE_BITS)
    return measure.code_updates(signals, "dclk", CODE_BITS, CODE_SETTLE)


def adc_sine(folder, vdd, signal_bin=SIGNAL_BIN):
    edges, codes = codes_of(os.path.join(folder, "sine.vcd"))
    if codes.size < RECORD:
        raise measure.MeasureError(f"only {codes.size} codes, {RECORD} needed")
    sndr, sfdr = measure.sndr_sfdr(codes[-RECORD:], signal_bin)
    power = measure.read_wrdata(os.path.join(folder, "power.txt"), ["ptotal"] + list(SUPPLY_SHARES))
    start = edges[-RECORD] - PERIOD
    watts = measure.average_over_cycles(power["time"], power["ptotal"], start, PERIOD, RECORD)
    np.savetxt(os.path.join(folder, "codes.txt"), codes[-RECORD:], fmt="%.0f")
    figures = {"sndr_db": sndr, "sfdr_db": sfdr, "power_mw": watts * 1e3}
    for column, figure in SUPPLY_SHARES.items():
        share = measure.average_over_cycles(power["time"], power[column], start, PERIOD, RECORD)
        figures[figure] = share * 1e3
    stages = trace.read_trace(os.path.join(folder, "trace.txt"))
    figures.update(trace.pipeline_figures(stages, vdd, skip=edges[-RECORD] - LATCH_TO_CODE))
    return figures


def adc_wake(folder, vdd, release, input_volts):
    """Wake-up time against the converter's own steady state, the mean of its last codes."""
    ideal = math.floor(256 + 512 * input_volts)
    edges, codes = codes_of(os.path.join(folder, "wake.vcd"))
    if np.count_nonzero(edges > release) < 2 * STEADY_CODES:
        raise measure.MeasureError("record too short after release")
    reference = measure.checked_reference(codes[-STEADY_CODES:], ideal, LSB_BAND)
    settle = measure.wake_settle_time(edges, codes, release, reference, LSB_BAND)
    return {"settle_ns": settle * 1e9, "reference_code": reference}


def adc_sleep(folder, start, cycles, vdd, corner, off_table):
    data = measure.read_wrdata(os.path.join(folder, "sleep.txt"), ["itotal"])
    current = measure.average_over_cycles(data["time"], data["itotal"], start, PERIOD, cycles)
    figures = {"idd_ua": current * 1e6}

    # The tool's off-current table is taken at ff_hot only, so the estimate is made there.
    if corner == "ff_hot":
        devices = leakage.read_show(os.path.join(folder, "devices.txt"))
        slope = leakage.weak_inversion_slope(os.path.dirname(off_table), corner)
        width, estimate = leakage.estimate(devices, leakage.load_off_table(off_table), vdd, slope)
        figures["off_width_um"] = width
        figures["leakage_estimate_ua"] = estimate * 1e6
    return figures


def mdac_transfer(folder, vdd, skip):
    figures = trace.pipeline_figures(trace.read_trace(os.path.join(folder, "trace.txt")), vdd, skip)
    return {name: value for name, value in figures.items() if not name.startswith("flash")}


def ideal_residue(input_volts, level):
    """Residue of an ideal 2.5-bit MDAC: four times the input less the DAC level it was given."""
    return 4 * input_volts - level * DAC_STEP


def mdac1_settle(folder, vdd, early, final, decisions):
    """Settling of the residue, and its final distance from the ideal for the decisions applied."""
    cases, offsets = [], []
    paths = sorted(glob.glob(os.path.join(folder, "settle_*.txt")))
    if not paths:
        raise measure.MeasureError("no settle_*.txt records")
    for path in paths:
        name = os.path.basename(path)[len("settle_"):-len(".txt")]
        try:
            input_volts = float(name)
        except ValueError as error:
            raise measure.MeasureError(f"{path}: no input in the file name") from error
        data = measure.read_wrdata(path, ["phi2", "vres"] + decisions)
        edges = measure.rising_edges(data["time"], data["phi2"], vdd / 2)
        if edges.size == 0:
            raise measure.MeasureError(f"{path}: no amplification phase")
        start = edges[-1]
        cases.append((data["time"] - start, data["vres"]))
        held = [measure.sample_at(data["time"], data[bit], [start + DECISION_READ])[0] for bit in decisions]
        level = sum(value > vdd / 2 for value in held) - len(decisions) // 2
        residue = measure.sample_at(cases[-1][0], data["vres"], [final])[0]
        offsets.append(abs(residue - ideal_residue(input_volts, level)))
    return {"error_mv": measure.settling_error(cases, early, final) * 1e3,
            "ideal_error_mv": max(offsets) * 1e3, "cases": len(cases)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pearl.post")
    parser.add_argument("bench", choices=["adc_sine", "adc_tone", "adc_wake", "adc_sleep", "mdac1_settle", "mdac1_step",
                                          "mdac_transfer"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args(argv)
    try:
        if args.bench == "adc_sine":
            figures = adc_sine(args.dir, args.vdd)
        elif args.bench == "adc_tone":
            figures = adc_sine(args.dir, args.vdd, signal_bin=TONE_BIN)
        elif args.bench == "adc_wake":
            figures = adc_wake(args.dir, args.vdd, release=200e-9, input_volts=0.4)
        elif args.bench == "adc_sleep":
            figures = adc_sleep(args.dir, start=1e-6, cycles=20, vdd=args.vdd, corner=args.corner,
                                off_table=OFF_TABLE)
        elif args.bench == "mdac_transfer":
            figures = mdac_transfer(args.dir, args.vdd, skip=TRANSFER_START)
        else:
            decisions = SETTLE_DECISIONS if args.bench == "mdac1_settle" else STEP_DECISIONS
            figures = mdac1_settle(args.dir, args.vdd, early=20e-9, final=95e-9, decisions=decisions)
    except measure.MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
