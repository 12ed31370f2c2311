"""Datasheet curves of the transistor runs, drawn from the files a sign-off run leaves."""

import argparse
import os
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

from pearl import measure, model, post

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402  (the backend must be chosen first)

FULL_SCALE = 512
SAMPLE_RATE = 20e6
WAKE_RELEASE = 200e-9
WAKE_INPUT = 0.4


def spectrum_db(codes):
    """Power spectrum of a coherent record in dB below the signal bin."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if power.max() <= 0:
        raise ValueError("record without signal")
    power = power / power.max()
    return 10 * np.log10(np.maximum(power, 1e-30))


def transistor_spectrum(run, out):
    codes = np.loadtxt(os.path.join(run, "codes.txt"))
    sndr, sfdr = measure.sndr_sfdr(codes, post.SIGNAL_BIN)
    level = spectrum_db(codes)
    frequency = np.arange(level.size) * SAMPLE_RATE / codes.size / 1e6

    figure, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=110)
    axes.vlines(frequency[1:], -120, level[1:], linewidth=1.2)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB below the signal")
    axes.set_title(f"adc_sine, tt, schematic: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def wake_codes(run, out):
    edges, codes = post.codes_of(os.path.join(run, "wake.vcd"))
    ideal = np.floor(FULL_SCALE / 2 + FULL_SCALE * WAKE_INPUT)

    figure, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=110)
    axes.step((edges - WAKE_RELEASE) * 1e9, codes, where="post")
    axes.axhline(ideal, color="grey", linestyle="--", linewidth=0.8)
    axes.axhspan(ideal - post.LSB_BAND, ideal + post.LSB_BAND, color="grey", alpha=0.15)
    axes.set_xlim(-50, None)
    axes.set_xlabel("time after pd falls (ns)")
    axes.set_ylabel("code")
    axes.set_title("adc_wake, tt, schematic: code after wake-up, ideal code +-4 LSB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def model_spectra(parameters, out):
    """4096-point spectra of the model at each corner, noise on, from the model bench's parameter files."""
    figure, axes = pyplot.subplots(len(parameters), 1, figsize=(5.0, 2.0 * len(parameters)), dpi=110,
                                   sharex=True)
    for axis, (corner, path) in zip(np.atleast_1d(axes), parameters):
        with tempfile.TemporaryDirectory() as folder:
            sndr, sfdr, codes = model.noisy_sine(Path(folder), Path(path))
        level = spectrum_db(codes)
        frequency = np.arange(level.size) * SAMPLE_RATE / codes.size / 1e6
        axis.plot(frequency[1:], level[1:], linewidth=0.5)
        axis.set_ylim(-120, 5)
        axis.set_ylabel("dB")
        axis.set_title(f"model, {corner}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB (noise an estimate)",
                       fontsize=9)
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[-1].set_xlabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sine", required=True, help="adc_sine run folder at tt")
    parser.add_argument("--wake", required=True, help="adc_wake run folder at tt")
    parser.add_argument("--model", nargs="+", default=[], metavar="CORNER=PARAMS",
                        help="parameter files of the model bench, one a corner")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    transistor_spectrum(args.sine, os.path.join(args.out, "spectrum_transistor_tt.png"))
    wake_codes(args.wake, os.path.join(args.out, "wake_codes_tt.png"))
    if args.model:
        model_spectra([entry.split("=", 1) for entry in args.model], os.path.join(args.out, "spectrum_model.png"))


if __name__ == "__main__":
    main()
