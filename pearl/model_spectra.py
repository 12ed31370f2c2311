"""SNDR and SFDR of the model against input frequency and against amplitude, at one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

from pearl import measure, model
from pearl import model_bench as blocks

FREQUENCY_BINS = [51, 205, 409, 819, 1229, 1639, 1843, 2047]     # 0.25 to 9.995 MHz in 4096
AMPLITUDES_DBFS = list(range(-60, 5, 5))


def plot(by_frequency, by_amplitude, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.4))
    frequency = np.array([row[0] for row in by_frequency])
    axes[0].plot(frequency, [row[1] for row in by_frequency], "o-", label="SNDR")
    axes[0].plot(frequency, [row[2] for row in by_frequency], "s-", label="SFDR")
    axes[0].set_xlabel("input frequency (MHz), -1 dBFS")
    axes[0].set_ylabel("dB")
    axes[0].legend(fontsize="small")
    amplitude = np.array([row[0] for row in by_amplitude])
    axes[1].plot(amplitude, [row[1] for row in by_amplitude], "o-", label="SNDR")
    axes[1].plot(amplitude, [row[2] for row in by_amplitude], "s-", label="SFDR")
    axes[1].set_xlabel("input amplitude (dBFS), 9.0 MHz")
    axes[1].legend(fontsize="small")
    figure.suptitle(f"pearl_adc model at {corner}, 4096-point FFT, noise on (estimate)", fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pearl.model_spectra")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--params", default="build/model/params_{corner}.txt")
    parser.add_argument("--out", default="build/model/spectra")
    parser.add_argument("--plot", default="doc/model_spectra.png")
    args = parser.parse_args(argv)
    parameters = Path(args.params.format(corner=args.corner))
    folder = Path(args.out)
    by_frequency, by_amplitude = [], []
    try:
        if not parameters.is_file():
            raise model.ModelError(f"no parameter file {parameters}: run the model bench at {args.corner}")
        for signal_bin in FREQUENCY_BINS:
            sndr, sfdr, _ = model.noisy_sine(folder / f"bin{signal_bin}", parameters, signal_bin=signal_bin)
            by_frequency.append((signal_bin / model.RECORD * model.SAMPLE_RATE / 1e6, sndr, sfdr))
        for dbfs in AMPLITUDES_DBFS:
            amplitude = model.FULL_SCALE * 10 ** (dbfs / 20)
            sndr, sfdr, _ = model.noisy_sine(folder / f"dbfs{dbfs}", parameters, amplitude=amplitude)
            by_amplitude.append((dbfs, sndr, sfdr))
    except (model.ModelError, measure.MeasureError, blocks.BenchError) as error:
        print(f"spectra: {error}", file=sys.stderr)
        return 1
    lines = [f"Real-number model at {args.corner}, 4096-point coherent FFT, model noise on (an estimate), "
             "parameters from the model bench's block runs (schematic)", "frequency_mhz sndr_db sfdr_db (-1 dBFS)"]
    lines += [f"{f:.3f} {s:.2f} {d:.2f}" for f, s, d in by_frequency]
    lines += ["amplitude_dbfs sndr_db sfdr_db (9.0 MHz)"]
    lines += [f"{a} {s:.2f} {d:.2f}" for a, s, d in by_amplitude]
    text = "\n".join(lines) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spectra.txt").write_text(text)
    print(text, end="")
    plot(by_frequency, by_amplitude, args.corner, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
