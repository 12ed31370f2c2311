"""Model against transistors, code by code, on adc_sine's tone and on adc_tone's."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pearl import measure, model

# tone name, transistor bench, frequency (Hz), differential peak (V), signal bin in 64
TONES = [
    ("adc_sine", "9.0625 MHz at -1 dBFS", 9.0625e6, 2 * 0.22282, 29),
    ("adc_tone", "4.0625 MHz at -6 dBFS", 4.0625e6, 2 * 0.12529, 13),
]


class AgreementError(RuntimeError):
    """A record is missing, garbled or of the wrong length."""


def read_codes(path):
    try:
        codes = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise AgreementError(f"{path}: {error}") from error
    if codes.size != model.SINE_RECORD:
        raise AgreementError(f"{path}: {codes.size} codes, {model.SINE_RECORD} needed")
    if np.any(codes < 0) or np.any(codes > 511) or np.any(codes != np.round(codes)):
        raise AgreementError(f"{path}: a code outside 0 to 511")
    return codes


def compare(transistor, modelled):
    """Rms difference in LSB and the count of codes more than 1 LSB apart."""
    transistor, modelled = np.asarray(transistor, float), np.asarray(modelled, float)
    if transistor.shape != modelled.shape or transistor.size == 0:
        raise AgreementError(f"records of {transistor.size} and {modelled.size} codes")
    difference = modelled - transistor
    return float(np.sqrt(np.mean(difference ** 2))), int(np.count_nonzero(np.abs(difference) > 1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pearl.agreement")
    parser.add_argument("--runs", nargs=2, metavar=("ADC_SINE", "ADC_TONE"), required=True,
                        help="run folders of the transistor benches at tt, each with its codes.txt")
    parser.add_argument("--params", required=True, help="model parameter file of the same corner")
    parser.add_argument("--work", default="build/agreement")
    args = parser.parse_args(argv)
    try:
        for (bench, label, frequency, amplitude, signal_bin), run in zip(TONES, args.runs):
            transistor = read_codes(os.path.join(run, "codes.txt"))
            modelled = model.quiet_record(Path(args.work) / bench, args.params, frequency, amplitude)
            sndr_transistor, _ = measure.sndr_sfdr(transistor, signal_bin)
            sndr_model, _ = measure.sndr_sfdr(modelled, signal_bin)
            rms, apart = compare(transistor, modelled)
            print(f"{bench} ({label}): transistors {sndr_transistor:.2f} dB, model {sndr_model:.2f} dB, "
                  f"difference {sndr_model - sndr_transistor:+.2f} dB, code by code {rms:.2f} LSB rms, "
                  f"{apart} of {transistor.size} codes more than 1 LSB apart")
    except (AgreementError, model.ModelError, measure.MeasureError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
