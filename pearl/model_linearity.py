"""Code-density DNL and INL of the model from a sine histogram, one record at each corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

from pearl import measure, model
from pearl import model_bench as blocks

BITS = 9
RECORD = 2 ** 20
SIGNAL_BIN = 52429               # about 1 MHz, odd, so every phase of the record differs
AMPLITUDE = 0.505                # 0.09 dB over full scale, so both end codes are hit
CORNERS = ["tt", "ss_cold", "ff_hot"]


def sine_histogram(codes, bits=BITS):
    """DNL and INL in LSB from the code density of a sine that overdrives both ends.

    Transition k lies where the sine's cumulative share of samples reaches that below code k,
    at -cos(pi share) of the amplitude. INL is taken against the line through the end transitions.
    """
    codes = np.asarray(codes)
    if codes.size == 0 or np.isnan(codes.astype(float)).any():
        raise measure.MeasureError("no codes, or an unknown one")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() >= 2 ** bits:
        raise measure.MeasureError("a code outside the converter's range")
    counts = np.bincount(codes.astype(int), minlength=2 ** bits)
    if counts[0] == 0 or counts[-1] == 0:
        raise measure.MeasureError("the sine does not reach both end codes")
    share = np.cumsum(counts)[:-1] / codes.size
    transitions = -np.cos(np.pi * share)
    widths = np.diff(transitions)
    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    dnl = widths / lsb - 1
    line = transitions[0] + lsb * np.arange(transitions.size)
    inl = (transitions - line) / lsb
    return dnl, inl, counts


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    return float(values[np.argmax(np.abs(values))])


def corner_run(folder, parameters):
    frequency = SIGNAL_BIN / RECORD * model.SAMPLE_RATE
    release = 200.0
    stop = release + (model.WAKE + RECORD + 4) * 1e9 / model.SAMPLE_RATE
    _, codes, valid = model.simulate(folder, parameters, frequency, AMPLITUDE, stop,
                                     model.sample_delay_of(parameters), True, model.NOISE_SEED, release)
    codes = codes[valid == 1]
    if codes.size < RECORD:
        raise model.ModelError(f"only {codes.size} valid codes, {RECORD} needed")
    return sine_histogram(codes[-RECORD:])


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner, (dnl, inl, _) in results.items():
        axes[0].plot(np.arange(1, dnl.size + 1), dnl, linewidth=0.6, label=corner)
        axes[1].plot(np.arange(1, inl.size + 1), inl, linewidth=0.6, label=corner)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize="small")
    axes[0].set_title("pearl_adc model, sine histogram of 2^20 conversions, noise on (estimate)", fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pearl.model_linearity")
    parser.add_argument("--params", default="build/model/params_{corner}.txt")
    parser.add_argument("--out", default="build/model/linearity")
    parser.add_argument("--plot", default="doc/model_linearity.png")
    args = parser.parse_args(argv)
    results, lines = {}, []
    try:
        for corner in CORNERS:
            parameters = Path(args.params.format(corner=corner))
            if not parameters.is_file():
                raise model.ModelError(f"no parameter file {parameters}: run the model bench at {corner}")
            results[corner] = corner_run(Path(args.out) / corner, parameters)
            dnl, inl, counts = results[corner]
            lines.append(f"{corner}: dnl_max_lsb = {worst(dnl):+.3f}, inl_max_lsb = {worst(inl):+.3f}, "
                         f"missing_codes = {int(np.count_nonzero(counts[1:-1] == 0))}")
    except (model.ModelError, measure.MeasureError, blocks.BenchError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    text = ("Code-density DNL and INL of the real-number model, 2^20 conversions of a "
            f"{SIGNAL_BIN / RECORD * model.SAMPLE_RATE / 1e6:.3f} MHz sine at {AMPLITUDE} V, model noise on "
            "(an estimate), parameters from the model bench's block runs (schematic)\n" + "\n".join(lines) + "\n")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "linearity.txt").write_text(text)
    print(text, end="")
    plot(results, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
