import math

import numpy as np
import pytest

from pearl import measure, post
from records import pipeline, write_code_dump, write_trace

PERIOD = 50e-9
STEP = 0.5e-9
TRACE_INPUTS = 0.45 * np.sin(2 * np.pi * 29 / 64 * np.arange(72) + 0.4)


def write_power(path, analog, digital=0.0, reference=0.0, columns="time ptotal panalog pdigital preference"):
    time = np.arange(0, 73 * PERIOD, STEP)
    shares = [np.full(time.size, value) for value in (analog, digital, reference)]
    table = np.column_stack([time, sum(shares)] + shares)[:, :len(columns.split())]
    np.savetxt(path, table, header=columns, comments="")


def sine_codes(count, amplitude_dbfs=-1.0):
    n = np.arange(count)
    amplitude = 256 * 10 ** (amplitude_dbfs / 20)
    return np.floor(256 + amplitude * np.sin(2 * np.pi * 29 * n / 64 + 0.4)).astype(int)


def test_adc_sine_reads_an_ideal_converter(tmp_path):
    write_code_dump(tmp_path / "sine.vcd", sine_codes(72))
    write_power(tmp_path / "power.txt", 1.6e-3, 0.6e-3, 0.3e-3)
    write_trace(tmp_path / "trace.txt", pipeline(TRACE_INPUTS))
    figures = post.adc_sine(str(tmp_path), 1.2)
    assert 50 < figures["sndr_db"] < 60
    assert figures["stage1_overrange"] == 0
    assert figures["sfdr_db"] > figures["sndr_db"]
    assert figures["power_mw"] == pytest.approx(2.5, rel=1e-6)
    assert figures["power_analog_mw"] == pytest.approx(1.6, rel=1e-6)
    assert figures["power_digital_mw"] == pytest.approx(0.6, rel=1e-6)
    assert figures["power_reference_mw"] == pytest.approx(0.3, rel=1e-6)


def test_adc_sine_without_a_supply_share_fails(tmp_path):
    write_code_dump(tmp_path / "sine.vcd", sine_codes(72))
    write_power(tmp_path / "power.txt", 1.6e-3, 0.6e-3, columns="time ptotal panalog pdigital")
    write_trace(tmp_path / "trace.txt", pipeline(TRACE_INPUTS))
    assert post.main(["adc_sine", "--dir", str(tmp_path)]) == 1


def test_adc_sine_with_a_stage_error_reads_low(tmp_path):
    codes = sine_codes(72)
    codes[40] += 64
    write_code_dump(tmp_path / "sine.vcd", codes)
    write_power(tmp_path / "power.txt", 1e-3)
    write_trace(tmp_path / "trace.txt", pipeline(TRACE_INPUTS))
    assert post.adc_sine(str(tmp_path), 1.2)["sndr_db"] < 40


def test_adc_sine_without_power_file_fails(tmp_path):
    write_code_dump(tmp_path / "sine.vcd", sine_codes(72))
    write_trace(tmp_path / "trace.txt", pipeline(TRACE_INPUTS))
    assert post.main(["adc_sine", "--dir", str(tmp_path)]) == 1


def test_adc_sine_without_trace_fails(tmp_path):
    write_code_dump(tmp_path / "sine.vcd", sine_codes(72))
    write_power(tmp_path / "power.txt", 1e-3)
    assert post.main(["adc_sine", "--dir", str(tmp_path)]) == 1


def test_adc_wake_times_the_update_after_release(tmp_path):
    ideal = math.floor(256 + 512 * 0.4)
    # release at 200 ns; edges fall at 28 ns + k * 50 ns; the code settles from edge 9 (478 ns)
    write_code_dump(tmp_path / "wake.vcd", [0] * 9 + [ideal] * 19)
    figures = post.adc_wake(str(tmp_path), 1.2, 200e-9, 0.4)
    assert figures["settle_ns"] == pytest.approx(478 - 200, abs=0.6)
    assert figures["reference_code"] == ideal


def test_adc_wake_reference_is_the_mean_of_the_last_codes(tmp_path):
    ideal = math.floor(256 + 512 * 0.4)
    # the steady codes sit 3 LSB high; an earlier code 6 LSB below them is outside the band
    codes = [0] * 5 + [ideal - 3] * 6 + [ideal + 3] * 17
    write_code_dump(tmp_path / "wake.vcd", codes)
    figures = post.adc_wake(str(tmp_path), 1.2, 200e-9, 0.4)
    assert figures["reference_code"] == ideal + 3
    assert figures["settle_ns"] == pytest.approx(28 + 11 * 50 - 200, abs=0.6)


def test_adc_wake_refuses_a_stuck_residue(tmp_path):
    # stage 1 decides +3 and the stuck residue leaves every later stage at zero: 448
    write_code_dump(tmp_path / "wake.vcd", [448] * 28)
    assert post.main(["adc_wake", "--dir", str(tmp_path)]) == 1


def test_adc_wake_refuses_a_short_record(tmp_path):
    ideal = math.floor(256 + 512 * 0.4)
    write_code_dump(tmp_path / "wake.vcd", [ideal] * 16)
    with pytest.raises(measure.MeasureError):
        post.adc_wake(str(tmp_path), 1.2, 200e-9, 0.4)


DECISIONS = [f"s1_{index}" for index in range(1, 7)]


def write_settle(folder, name, final, high=3, tau=4e-9):
    """One stretched amplification phase from 332 ns, with high of six decisions at 1.2 V."""
    time = np.arange(0, 450e-9, 0.1e-9)
    phi2 = np.where(((time > 30e-9) & (time < 40e-9)) | (time > 332e-9), 1.2, 0.0)
    since = np.clip(time - 332e-9, 0, None)
    residue = final * (1 - np.exp(-since / tau))
    bits = [np.full(time.size, 1.2 if index < high else 0.0) for index in range(6)]
    np.savetxt(folder / f"settle_{name}.txt", np.column_stack([time, phi2, residue] + bits),
               header=" ".join(["time", "phi2", "vres"] + DECISIONS), comments="")


def test_mdac1_settle_takes_the_last_amplification_phase(tmp_path):
    write_settle(tmp_path, "0.49", 0.4, high=6)
    figures = post.mdac1_settle(str(tmp_path), 1.2, 20e-9, 95e-9, DECISIONS)
    assert figures["error_mv"] == pytest.approx(400 * math.exp(-5), rel=0.03)


def test_ideal_residue_of_each_level():
    assert post.ideal_residue(0.49, 3) == pytest.approx(0.46)
    assert post.ideal_residue(-0.49, -3) == pytest.approx(-0.46)
    assert post.ideal_residue(0.06, 0) == pytest.approx(0.24)
    assert post.ideal_residue(0.07, 1) == pytest.approx(-0.22)


def test_mdac1_settle_compares_the_final_residue_with_the_ideal(tmp_path):
    # 0.49 V with all six decisions high gives 0.46 V; -0.06 V with three gives -0.24 V
    write_settle(tmp_path, "0.49", 0.463, high=6)
    write_settle(tmp_path, "-0.06", -0.2385, high=3)
    figures = post.mdac1_settle(str(tmp_path), 1.2, 20e-9, 95e-9, DECISIONS)
    assert figures["ideal_error_mv"] == pytest.approx(3.0, abs=0.05)


def test_mdac1_settle_takes_the_level_from_the_decisions_applied(tmp_path):
    # 0.06 V with four decisions high (a comparator that tripped early) gives -0.26 V, not 0.24 V
    write_settle(tmp_path, "0.06", -0.26, high=4)
    figures = post.mdac1_settle(str(tmp_path), 1.2, 20e-9, 95e-9, DECISIONS)
    assert figures["ideal_error_mv"] == pytest.approx(0.0, abs=0.05)


def test_mdac1_settle_sees_a_swapped_residue_sign(tmp_path):
    write_settle(tmp_path, "0.49", -0.46, high=6)
    figures = post.mdac1_settle(str(tmp_path), 1.2, 20e-9, 95e-9, DECISIONS)
    assert figures["ideal_error_mv"] == pytest.approx(920, abs=1)


def test_mdac1_settle_needs_the_input_in_the_file_name(tmp_path):
    write_settle(tmp_path, "full", 0.46)
    assert post.main(["mdac1_settle", "--dir", str(tmp_path)]) == 1


def test_mdac1_settle_needs_the_decisions(tmp_path):
    time = np.arange(0, 450e-9, 0.1e-9)
    np.savetxt(tmp_path / "settle_0.49.txt", np.column_stack([time, time * 0, time * 0]),
               header="time phi2 vres", comments="")
    assert post.main(["mdac1_settle", "--dir", str(tmp_path)]) == 1


def test_mdac1_settle_without_records_fails(tmp_path):
    assert post.main(["mdac1_settle", "--dir", str(tmp_path)]) == 1


SLEEP_DEVICES = """ PSP103VA: A simulator independent device loaded with OSDI
     device              n.xa.off               n.xb.on
      model                 xa:nm                 xb:nm
          w                 3e-06                 4e-06
          l               1.3e-07               1.3e-07
          m                     1                     1
        vds                  1.32                 1e-06
        vgs                     0                  1.32
        vth                  0.37                  0.37
      ctype                     1                     1
"""


def write_sleep(folder, current):
    time = np.arange(0, 2.1e-6, 2e-9)
    np.savetxt(folder / "sleep.txt", np.column_stack([time, np.full(time.size, current)]),
               header="time itotal", comments="")
    (folder / "devices.txt").write_text(SLEEP_DEVICES)
    table = folder / "off_ff_hot.csv"
    table.write_text("kind,l_um,ioff_per_um\nnmos,1.3000e-01,2.0000e-09\npmos,1.3000e-01,4.0000e-09\n")
    for kind in ("nmos", "pmos"):
        (folder / f"{kind}_ff_hot.csv").write_text(
            "l_um,vgs,id_per_um,gm_id,gm_gds,cgg_per_um,cdd_per_um,ft_hz\n"
            "1.3e-01,2.0e-01,1.0e-07,2.2e+01,1.2e+01,1.3e-15,9.5e-16,2.7e+08\n"
            "1.3e-01,2.5e-01,3.0e-07,2.1e+01,1.1e+01,1.3e-15,9.5e-16,7.9e+08\n")
    return str(table)


def test_adc_sleep_gives_current_and_estimate_at_ff_hot(tmp_path):
    table = write_sleep(tmp_path, 2.5e-6)
    figures = post.adc_sleep(str(tmp_path), 1e-6, 20, 1.32, "ff_hot", table)
    assert figures["idd_ua"] == pytest.approx(2.5)
    assert figures["off_width_um"] == pytest.approx(3.0)
    assert figures["leakage_estimate_ua"] == pytest.approx(6e-3)


def test_adc_sleep_leaves_the_estimate_out_elsewhere(tmp_path):
    table = write_sleep(tmp_path, 1e-6)
    assert "leakage_estimate_ua" not in post.adc_sleep(str(tmp_path), 1e-6, 20, 1.2, "tt", table)


def test_adc_sleep_without_device_state_fails(tmp_path):
    table = write_sleep(tmp_path, 1e-6)
    (tmp_path / "devices.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.adc_sleep(str(tmp_path), 1e-6, 20, 1.32, "ff_hot", table)


def test_mdac_transfer_reads_an_ideal_pipeline(tmp_path):
    write_trace(tmp_path / "trace.txt", pipeline(TRACE_INPUTS))
    figures = post.mdac_transfer(str(tmp_path), 1.2, skip=0)
    assert abs(figures["stage2_gain_error_pct"]) < 1e-6
    assert figures["stage3_residue_error_mv"] < 1e-6
    assert not any(name.startswith("flash") for name in figures)


def test_mdac_transfer_without_trace_fails(tmp_path):
    assert post.main(["mdac_transfer", "--dir", str(tmp_path)]) == 1


def test_adc_sine_trace_starts_with_the_first_recorded_sample(tmp_path):
    # the record's first code comes at 378 ns, from the sample latched at 275 ns (conversion 5)
    write_code_dump(tmp_path / "sine.vcd", sine_codes(72))
    write_power(tmp_path / "power.txt", 1e-3)
    for conversion, expected in ((4, False), (5, True)):
        data = pipeline(TRACE_INPUTS)
        offset = data["time"] - conversion * PERIOD
        wrong = (offset >= 99.8e-9) & (offset < 149.8e-9)
        for k in range(1, 8):
            data[f"f{k}"] = np.where(wrong, 1.2, data[f"f{k}"])
        write_trace(tmp_path / "trace.txt", data)
        assert (post.adc_sine(str(tmp_path), 1.2)["flash_threshold_error_mv"] > 10) == expected
