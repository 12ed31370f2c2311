import math

import numpy as np
import pytest

from pearl import measure
from records import write_code_dump

BITS = [f"dc{weight}" for weight in range(9)]


# SPECTRUM

def tone(count, bin_index, amplitude, phase=0.0):
    n = np.arange(count)
    return amplitude * np.cos(2 * np.pi * bin_index * n / count + phase)


def test_sndr_of_two_tones_is_their_power_ratio():
    codes = 256 + tone(64, 29, 200) + tone(64, 5, 2)
    sndr, sfdr = measure.sndr_sfdr(codes, 29)
    assert sndr == pytest.approx(40.0, abs=1e-9)
    assert sfdr == pytest.approx(40.0, abs=1e-9)


def test_sndr_adds_spurs_and_sfdr_takes_the_largest():
    codes = 256 + tone(64, 29, 200) + tone(64, 5, 2) + tone(64, 23, 1)
    sndr, sfdr = measure.sndr_sfdr(codes, 29)
    assert sndr == pytest.approx(-10 * math.log10(1e-4 + 0.25e-4), abs=1e-9)
    assert sfdr == pytest.approx(40.0, abs=1e-9)
    reordered = 256 + tone(64, 29, 200) + tone(64, 5, 1) + tone(64, 23, 2)
    assert measure.sndr_sfdr(reordered, 29)[1] == pytest.approx(40.0, abs=1e-9)


def test_ideal_nine_bit_quantiser_is_near_theory():
    count, signal_bin = 4096, 1861
    amplitude = 256 * 10 ** (-1 / 20)
    codes = np.floor(256 + tone(count, signal_bin, amplitude, 0.3))
    sndr, _ = measure.sndr_sfdr(codes, signal_bin)
    assert sndr == pytest.approx(6.02 * 9 + 1.76 - 1, abs=0.5)


def test_wrong_signal_bin_reads_low():
    codes = 256 + tone(64, 29, 200) + tone(64, 5, 2)
    assert measure.sndr_sfdr(codes, 5)[0] < -30


@pytest.mark.parametrize("codes, signal_bin", [
    ([1, 2, 3], 1),
    (np.zeros(64), 29),
    (256 + tone(64, 16, 100), 16),
])
def test_spectrum_refuses_bad_records(codes, signal_bin):
    with pytest.raises(measure.MeasureError):
        measure.sndr_sfdr(codes, signal_bin)


# CODES FROM THE LOGIC

def logic_dump(path, codes, unknown_bit=None, timescale="1 fs"):
    write_code_dump(path, codes, rise=10e-9, unknown_bit=unknown_bit, timescale=timescale)
    return measure.read_vcd(path, ["dclk"] + BITS)


def test_codes_are_read_after_each_rising_edge_but_the_last(tmp_path):
    codes = [5, 300, 511, 0, 260]
    edges, read = measure.code_updates(logic_dump(tmp_path / "a.vcd", codes), "dclk", BITS, 2e-9)
    assert list(read) == codes[:-1]
    assert edges[1] == pytest.approx(60e-9, abs=1e-15)


def test_timescale_sets_the_edge_times(tmp_path):
    codes = [5, 300, 511]
    edges, _ = measure.code_updates(logic_dump(tmp_path / "a.vcd", codes, timescale="1 ps"), "dclk", BITS, 2e-9)
    assert edges[1] == pytest.approx(60e-9, abs=1e-15)


def test_code_read_before_it_changes_is_the_previous_one(tmp_path):
    codes = [5, 300, 511, 0]
    _, read = measure.code_updates(logic_dump(tmp_path / "a.vcd", codes), "dclk", BITS, 0.5e-9)
    assert list(read) == [0, 5, 300]


def test_unknown_bit_gives_an_unknown_code(tmp_path):
    signals = logic_dump(tmp_path / "a.vcd", [5, 300, 511], unknown_bit=3)
    _, read = measure.code_updates(signals, "dclk", BITS, 2e-9)
    assert np.isnan(read).all()
    with pytest.raises(measure.MeasureError):
        measure.sndr_sfdr(np.concatenate([read, np.arange(62.0)]), 29)
    with pytest.raises(measure.MeasureError):
        measure.checked_reference(read, 460, 4)


@pytest.mark.parametrize("text", [
    "$timescale 1 fs $end $var wire 1 ! dclk $end $enddefinitions $end #0 0! #10 1\" ",
    "$timescale 3 fs $end $var wire 1 ! dclk $end $enddefinitions $end #0 0!",
    "$timescale 1 fs $end $var wire 1 ! dclk $end $enddefinitions $end #zero 0!",
    "$timescale 1 fs $end $var wire 1 ! dclk $end $enddefinitions $end #0 2!",
    "$var wire 1 ! dclk $end $enddefinitions $end #0 0!",
    "$timescale 1 fs $end $var wire 1 ! clock $end $enddefinitions $end #0 0!",
    "",
])
def test_garbled_dump_fails(tmp_path, text):
    path = tmp_path / "a.vcd"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(path, ["dclk"])


def test_missing_dump_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(tmp_path / "none.vcd", ["dclk"])


# SUPPLY CURRENT

def test_average_of_a_quarter_duty_pulse():
    period = 50e-9
    time = np.linspace(0, 10 * period, 100001)
    current = np.where((time % period) < period / 4, 4e-3, 0.0)
    mean = measure.average_over_cycles(time, current, 2 * period, period, 6)
    assert mean == pytest.approx(1e-3, rel=2e-3)


def test_average_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.average_over_cycles(time, time * 0, 0.5e-6, 50e-9, 20)


def test_average_sign_is_kept():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.average_over_cycles(time, -2e-6 + time * 0, 0, 50e-9, 10) == pytest.approx(-2e-6)


# SETTLING

def exponential_case(step, tau):
    time = np.linspace(0, 100e-9, 10001)
    return time, step * (1 - np.exp(-time / tau))


def test_settling_error_of_an_exponential():
    error = measure.settling_error([exponential_case(0.5, 4e-9)], 20e-9, 95e-9)
    assert error == pytest.approx(0.5 * (math.exp(-5) - math.exp(-95 / 4)), rel=1e-3)


def test_settling_error_takes_the_worst_case_in_either_order():
    slow, fast = exponential_case(0.5, 5e-9), exponential_case(-0.3, 2e-9)
    expected = 0.5 * math.exp(-4)
    assert measure.settling_error([slow, fast], 20e-9, 95e-9) == pytest.approx(expected, rel=1e-3)
    assert measure.settling_error([fast, slow], 20e-9, 95e-9) == pytest.approx(expected, rel=1e-3)


def test_settling_without_cases_fails():
    with pytest.raises(measure.MeasureError):
        measure.settling_error([], 20e-9, 95e-9)


# WAKE-UP

def test_wake_time_is_the_update_starting_the_final_good_run():
    times = 200e-9 + 50e-9 * np.arange(1, 21)
    codes = [0, 0, 300, 455, 461, 470, 459, 460] + [460] * 12
    settle = measure.wake_settle_time(times, codes, 200e-9, 460, 4)
    assert settle == pytest.approx(350e-9)


def test_wake_time_counts_from_release_not_from_zero():
    times = 50e-9 * np.arange(1, 31)
    codes = [0] * 10 + [460] * 20
    assert measure.wake_settle_time(times, codes, 300e-9, 460, 4) == pytest.approx(250e-9)


def test_wake_time_with_a_constant_wrong_code_fails():
    times = 200e-9 + 50e-9 * np.arange(1, 33)
    codes = [448] * 32
    with pytest.raises(measure.MeasureError):
        measure.wake_settle_time(times, codes, 200e-9, 460, 4)


def test_wake_time_without_updates_fails():
    with pytest.raises(measure.MeasureError):
        measure.wake_settle_time([100e-9], [460], 200e-9, 460, 4)


# WAVEFORM FILES

def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) i(vdd)\n 0 1 2\n 1e-9 3 4\n")
    data = measure.read_wrdata(path, ["v(a)", "i(vdd)"])
    assert list(data["v(a)"]) == [1, 3]
    assert list(data["time"]) == [0, 1e-9]


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 x\n", " v(a) time\n 0 1\n",
                                  " time v(a)\n 0 1\n 1 2 3\n"])
def test_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_wrdata_missing_file_or_column_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(b)"])


def test_settled_reference_is_checked_against_the_ideal_code():
    assert measure.checked_reference([459, 460, 461, 460], 460, 4) == pytest.approx(460)
    with pytest.raises(measure.MeasureError):
        measure.checked_reference([448] * 8, 460, 4)
    with pytest.raises(measure.MeasureError):
        measure.checked_reference([472] * 8, 460, 4)
    with pytest.raises(measure.MeasureError):
        measure.checked_reference([], 460, 4)
