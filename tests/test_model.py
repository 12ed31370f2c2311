import math
from pathlib import Path

import numpy as np
import pytest

from pearl import measure, model, model_linearity
from pearl import model_bench as blocks

CASES = Path(__file__).parent / "cases"
IDEAL_SNDR = 6.02 * 9 + 1.76 - 1.0        # -1 dBFS

def write_wrdata(path, time, columns):
    names = " ".join(columns)
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, header=f"time {names}", comments="")


# FFT

def test_spectrum_of_a_sine_with_one_spur():
    n = np.arange(4096)
    codes = 200 * np.sin(2 * np.pi * model.SIGNAL_BIN * n / 4096) + 2 * np.sin(2 * np.pi * 301 * n / 4096)
    sndr, sfdr, = measure.sndr_sfdr(codes, model.SIGNAL_BIN)
    assert sndr == pytest.approx(40.0, abs=0.01)
    assert sfdr == pytest.approx(40.0, abs=0.01)


# SETTLING

def slewed_step(final, slew, tau, start=10.0, stop=34.0):
    """Slew at a fixed rate until slew * tau from the final value, then an exponential."""
    time = np.arange(0, 60, 0.05)
    band = slew * tau
    slewing = (abs(final) - band) / slew
    after = np.clip(time - start, 0, None)
    linear = np.sign(final) * np.minimum(slew * after, abs(final) - band)
    tail = final - np.sign(final) * band * np.exp(-np.clip(after - slewing, 0, None) / tau)
    return time, np.where(after < slewing, linear, tail), start, stop


@pytest.mark.parametrize("final", [0.46, -0.46])
def test_settling_gives_slew_and_time_constant(final):
    time, wave, start, stop = slewed_step(final, slew=0.2, tau=1.5)
    value, step, slew, tau = blocks.settling_figures(time, wave, start, stop)
    assert value == pytest.approx(final, abs=1e-4)
    assert step == pytest.approx(final, abs=1e-4)
    assert slew == pytest.approx(0.2, rel=0.05)
    assert tau == pytest.approx(1.5, rel=0.1)


def synthetic_transfer(path, gain, cubic, step, offset, ramp_residue=None, taus=None):
    """Residue record of the measured cycles, each settling with 1.2 ns or its own tau, and an optional ramp cycle."""
    cases = list(blocks.TRANSFER_CASES)
    finals = [gain * volts + cubic * volts ** 3 - step * level + offset for volts, level in cases]
    if ramp_residue is not None:
        finals.append(ramp_residue)
    time = np.arange(0, 50 * len(finals) + 10, 0.05)
    residue = np.zeros(time.size)
    starts, ends = [], []
    for cycle, final in enumerate(finals):
        start = 5 + 50 * cycle
        inside = (time >= start) & (time < start + 50)
        tau = taus[cycle] if taus is not None and cycle < len(taus) else 1.2
        residue[inside] = final * (1 - np.exp(-(time[inside] - start) / tau))
        starts.append(start)
        ends.append(28 + 50 * cycle)
    write_wrdata(path, time * 1e-9, {"vres": residue, "vmode": np.full(time.size, -0.01)})
    count = len(cases)
    ramp = (starts[-1], ends[-1]) if ramp_residue is not None else None
    return (starts[:count], ends[:count]), ramp


def test_transfer_fit_recovers_gain_step_and_offset(tmp_path):
    gain, cubic, step, offset = 3.96, -0.05, 0.505, -0.004
    schedule, _ = synthetic_transfer(tmp_path / "residue.txt", gain, cubic, step, offset)
    figures = blocks.transfer_figures(tmp_path / "residue.txt", schedule)
    assert figures["gain"] == pytest.approx(gain, abs=1e-3)
    assert figures["cubic_per_v2"] == pytest.approx(cubic, abs=5e-3)
    assert figures["dac_v"] == pytest.approx(step, abs=1e-3)
    assert figures["offset_v"] == pytest.approx(offset, abs=2e-4)
    assert figures["tau_ns"] == pytest.approx(1.2, rel=0.1)
    assert figures["mode_v"] == pytest.approx(-0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_transfer_takes_the_slowest_tau_and_the_steepest_slope(tmp_path, order):
    gain, step, offset = 4.0, 0.5, 0.0
    taus = list(np.linspace(0.8, 2.4, len(blocks.TRANSFER_CASES)))[::order]
    schedule, _ = synthetic_transfer(tmp_path / "residue.txt", gain, 0.0, step, offset, taus=taus)
    finals = [gain * volts - step * level + offset for volts, level in blocks.TRANSFER_CASES]
    large = [(abs(final), tau) for final, tau in zip(finals, taus) if abs(final) > blocks.LARGE_STEP]
    assert len(large) >= 2 and len({tau for _, tau in large}) >= 2
    slopes = [final * (1 - math.exp(-0.5 / tau)) / 0.5 for final, tau in large]
    figures = blocks.transfer_figures(tmp_path / "residue.txt", schedule)
    assert figures["tau_ns"] == pytest.approx(max(tau for _, tau in large), rel=0.05)
    assert figures["slew_v_per_ns"] == pytest.approx(max(slopes), rel=0.05)
    assert max(slopes) > 1.2 * min(slopes)


@pytest.mark.parametrize("early", [0.3, -0.2])
def test_ramp_gives_the_sampling_instant(tmp_path, early):
    # sampled 'early' ns before the edge: the ramp was at -0.028 * early V
    gain, offset = 4.0, 0.002
    residue = gain * (-blocks.RAMP_SLOPE * early) + offset
    schedule, ramp = synthetic_transfer(tmp_path / "residue.txt", gain, 0.0, 0.5, offset, residue)
    figures = blocks.transfer_figures(tmp_path / "residue.txt", schedule, ramp)
    assert figures["aperture_ns"] == pytest.approx(-early, abs=0.02)


def test_transfer_fit_refuses_a_missing_column(tmp_path):
    time = np.arange(0, 10, 0.1)
    write_wrdata(tmp_path / "residue.txt", time, {"vres": time})
    with pytest.raises(measure.MeasureError):
        blocks.transfer_figures(tmp_path / "residue.txt", ([1.0], [5.0]))


# NOISE

def test_noise_from_the_simulator_log():
    log = (CASES / "model_noise.log").read_text()
    figures = blocks.noise_figures(log, gain=4.0, temp=27.0)
    capacitance = 0.15e-12 + 6 * 0.075e-12
    sampled = 2 * 1.380649e-23 * 300.15 / capacitance
    assert figures["capacitance_f"] == pytest.approx(capacitance)
    assert figures["noise_v"] == pytest.approx(math.sqrt(sampled + (1.0e-3 / 4) ** 2), rel=1e-6)


def test_noise_refuses_a_log_without_the_total():
    log = (CASES / "model_noise.log").read_text().replace("onoise_total", "onoise_spectrum")
    with pytest.raises(blocks.BenchError):
        blocks.noise_figures(log, gain=4.0, temp=27.0)


# COMPARATOR THRESHOLDS

def staircase_levels(trip_mv, rising=True):
    high = np.array(blocks.STAIRCASE_MV) > trip_mv
    if not rising:
        high = ~high
    return np.where(high, 1.2, 0.0)


@pytest.mark.parametrize("trip", [10.0, 40.0])
def test_trip_point_on_a_rising_staircase(trip):
    assert blocks.trip_point(staircase_levels(trip), 1.2) == pytest.approx(trip, abs=3.0)


def test_trip_point_on_a_falling_staircase():
    assert blocks.trip_point(staircase_levels(22.0, rising=False), 1.2, rising=False) == pytest.approx(22.0, abs=3.0)


def test_trip_point_outside_the_staircase_fails():
    with pytest.raises(blocks.BenchError):
        blocks.trip_point(np.zeros(len(blocks.STAIRCASE_MV)), 1.2)


def test_thresholds_between_the_outer_two():
    ideals = blocks.MDAC_THRESHOLDS
    values = blocks.thresholds((0.030, -0.010), ideals)
    assert values[-1] == pytest.approx(ideals[-1] + 0.030)
    assert values[0] == pytest.approx(ideals[0] - 0.010)
    assert values[3] - ideals[3] == pytest.approx(0.010 + 0.020 * ideals[3] / ideals[-1])
    swapped = blocks.thresholds((-0.010, 0.030), ideals)
    assert swapped[-1] == pytest.approx(ideals[-1] - 0.010)
    assert swapped[0] == pytest.approx(ideals[0] + 0.030)


# PHASES

def test_phase_timing_from_square_phases(tmp_path):
    time = np.arange(0, 150e-9, 0.01e-9)
    ns = time * 1e9
    offset = np.mod(ns - blocks.CLOCK_RISE, 50)

    def high(rise, fall):
        if rise < fall:
            return np.where((offset >= rise) & (offset < fall), 1.2, 0.0)
        return np.where((offset >= rise) | (offset < fall), 1.2, 0.0)

    columns = {
        "v(phi1)": high(2.0, 25.9), "v(phi1e)": high(2.0, 25.6), "v(phi2)": high(27.0, 0.8),
        "v(phi2e)": high(27.0, 0.5), "v(lat1)": high(26.2, 45.0), "v(lat2)": high(0.7, 20.0),
        "v(clk_dig)": high(29.0, 4.0),
    }
    write_wrdata(tmp_path / "phases.txt", time, columns)
    timing = blocks.phase_timing(tmp_path / "phases.txt", 1.2)
    assert timing["phi1e_fall"] == pytest.approx(0.6, abs=0.02)
    assert timing["phi2_rise"] == pytest.approx(2.0, abs=0.02)
    assert timing["phi2e_fall"] == pytest.approx(0.5, abs=0.02)
    assert timing["lat1_rise"] == pytest.approx(1.2, abs=0.02)


# PARAMETER FILE

def test_parameter_file_refuses_a_garbled_line():
    with pytest.raises(blocks.BenchError):
        blocks.read_parameters(CASES / "model_params_garbled.txt")


def test_parameter_file_refuses_a_missing_file(tmp_path):
    with pytest.raises(blocks.BenchError):
        blocks.read_parameters(tmp_path / "none.txt")


# MODEL

def ideal_file(path, **changes):
    values = blocks.read_parameters(CASES / "model_params_ideal.txt")
    for name, value in changes.items():
        assert name in values
        values[name] = value
    path.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))
    return path


def test_ideal_model_gives_ideal_sndr(tmp_path):
    sndr, sfdr, _ = model.noisy_sine(tmp_path, None, noise=False)
    assert sndr == pytest.approx(IDEAL_SNDR, abs=0.5)
    assert sfdr > 65


def test_ideal_file_matches_the_defaults(tmp_path):
    sndr, _, codes = model.noisy_sine(tmp_path / "file", ideal_file(tmp_path / "ideal.txt"), noise=False)
    _, _, defaults = model.noisy_sine(tmp_path / "defaults", None, noise=False)
    assert np.array_equal(codes, defaults)


def test_gain_error_costs_what_it_should(tmp_path):
    # MDAC1 5 % high: the back end reads the residue 5 % high, an error spread over +-VR/8 at the
    # input with about 1.8 mV rms, which with quantization gives 44.5 dB.
    parameters = ideal_file(tmp_path / "gain.txt", mdac1_gain=4.2, mdac1_dac_v=0.525)
    sndr, _, _ = model.noisy_sine(tmp_path, parameters, noise=False)
    assert sndr == pytest.approx(44.5, abs=1.5)


def test_offset_moves_the_mean_code_up(tmp_path):
    # 20 mV at the MDAC1 output is 5 mV at the input, 2.56 LSB.
    _, _, plain = model.noisy_sine(tmp_path / "plain", None, noise=False)
    parameters = ideal_file(tmp_path / "offset.txt", mdac1_offset_v=0.020)
    _, _, moved = model.noisy_sine(tmp_path / "moved", parameters, noise=False)
    assert moved.mean() - plain.mean() == pytest.approx(2.56, abs=0.3)


def test_noise_lowers_sndr_by_its_power(tmp_path):
    # 0.5 mV rms at the input adds 2.5e-7 V^2 to 3.18e-7 of quantization.
    parameters = ideal_file(tmp_path / "noise.txt", mdac1_noise_v=0.5e-3)
    sndr, _, _ = model.noisy_sine(tmp_path, parameters, noise=True)
    expected = 10 * math.log10((0.5 * 10 ** (-1 / 20)) ** 2 / 2 / (3.18e-7 + 2.5e-7))
    assert sndr == pytest.approx(expected, abs=0.7)


@pytest.mark.parametrize("case", ["model_params_garbled.txt", "model_params_missing.txt", "none.txt"])
def test_model_refuses_a_bad_parameter_file(tmp_path, case):
    path = CASES / case if case != "none.txt" else tmp_path / case
    with pytest.raises(model.ModelError):
        model.simulate(tmp_path, path, 1e6, 0.1, 1000.0, 0.0, False, 1)


def test_transfer_fit_refuses_a_residue_off_the_line(tmp_path):
    time = np.arange(0, 50 * len(blocks.TRANSFER_CASES) + 10, 0.05)
    residue = np.zeros(time.size)
    schedule = ([], [])
    for cycle, (volts, level) in enumerate(blocks.TRANSFER_CASES):
        start = 5 + 50 * cycle
        final = 4 * volts - 0.5 * level + (0.05 if cycle == 0 else 0.0)
        inside = (time >= start) & (time < start + 50)
        residue[inside] = final * (1 - np.exp(-(time[inside] - start) / 1.2))
        schedule[0].append(start)
        schedule[1].append(start + 23)
    write_wrdata(tmp_path / "residue.txt", time * 1e-9, {"vres": residue, "vmode": np.zeros(time.size)})
    with pytest.raises(blocks.BenchError):
        blocks.transfer_figures(tmp_path / "residue.txt", schedule)


# LINEARITY

def quantized_sine(edges, count=2 ** 16):
    """Codes of a quantizer with the given inner transition levels, for an overdriving sine."""
    phase = 2 * np.pi * 7919 * np.arange(count) / count
    volts = 1.02 * np.sin(phase)
    return np.searchsorted(edges, volts)


def test_linearity_of_an_ideal_quantizer():
    edges = np.linspace(-1, 1, 33)[1:-1]
    dnl, inl, _ = model_linearity.sine_histogram(quantized_sine(edges), bits=5)
    assert np.abs(dnl).max() < 0.05
    assert np.abs(inl).max() < 0.05


@pytest.mark.parametrize("wide, narrow", [(10, 20), (20, 10)])
def test_linearity_finds_a_wide_and_a_narrow_code(wide, narrow):
    width = 2 / 32
    edges = np.linspace(-1, 1, 33)[1:-1]
    edges[wide:] += width / 2      # code wide is 1.5 LSB
    edges[narrow:] -= width / 2    # code narrow is 0.5 LSB
    dnl, _, _ = model_linearity.sine_histogram(quantized_sine(edges), bits=5)
    assert dnl[wide - 1] == pytest.approx(0.5, abs=0.08)
    assert dnl[narrow - 1] == pytest.approx(-0.5, abs=0.08)
    assert model_linearity.worst([0.1, -0.3, 0.2]) == -0.3
    assert model_linearity.worst([0.1, 0.3, -0.2]) == 0.3


def test_linearity_refuses_a_sine_inside_the_range():
    edges = np.linspace(-1, 1, 33)[1:-1]
    codes = quantized_sine(edges)
    codes = np.clip(codes, 1, 30)
    with pytest.raises(measure.MeasureError):
        model_linearity.sine_histogram(codes, bits=5)


def test_quiet_record_holds_the_samples_of_the_transistor_record(tmp_path):
    # adc_sine's clock falls through half supply at 30.1 + 50 k ns, and a code leaves two periods
    # after its sample, so the 64 codes of its record are the samples k = 5 to 68
    _, _, codes = model.quiet_sine(tmp_path, None)
    instants = 30.1 + 50.0 * np.arange(5, 69)
    volts = model.SINE_AMPLITUDE * np.sin(2 * np.pi * model.SINE_FREQUENCY * instants * 1e-9)
    ideal = np.clip(np.floor((volts / (2 * model.FULL_SCALE) + 0.5) * 512), 0, 511)
    assert np.abs(codes - ideal).max() <= 1
