import numpy as np
import pytest

from pearl import measure, trace
from records import PERIOD, VDD, pipeline

FULL = trace.FULL_SCALE

INPUTS = 0.45 * np.sin(2 * np.pi * 29 / 64 * np.arange(24) + 0.3)


def test_ideal_pipeline_has_no_error():
    figures = trace.pipeline_figures(pipeline(INPUTS), VDD, skip=0)
    for stage in ("stage1", "stage2", "stage3"):
        assert figures[f"{stage}_overrange"] == 0
        assert figures[f"{stage}_residue_error_mv"] < 1e-6
        assert figures[f"{stage}_residue_max_v"] <= FULL + 1e-9
    assert figures["stage1_threshold_error_mv"] == 0
    assert figures["flash_threshold_error_mv"] == 0


def test_a_shifted_comparator_is_found_in_its_stage():
    inputs = np.concatenate([INPUTS, [0.34, 0.36, 0.38]])
    figures = trace.pipeline_figures(pipeline(inputs, shift1=0.08), VDD, skip=0)
    # +312.5 mV moved to +392.5 mV: 0.38 V reads low, 67.5 mV past the threshold
    assert figures["stage1_threshold_error_mv"] == pytest.approx(67.5, abs=0.01)
    assert figures["stage1_overrange"] >= 1
    assert figures["stage1_residue_max_v"] > 0.5
    assert figures["stage2_threshold_error_mv"] == 0


def test_an_inverted_residue_is_a_residue_error():
    figures = trace.pipeline_figures(pipeline(INPUTS, sign=-1.0), VDD, skip=0)
    assert figures["stage1_residue_error_mv"] > 200


def test_implied_error_both_orders():
    thresholds = np.array([-0.1, 0.1])
    low_reads_high = trace.implied_threshold_error([0.05, 0.0], [[True, True], [True, False]], thresholds)
    assert low_reads_high == pytest.approx(0.05)
    assert trace.implied_threshold_error([0.0, 0.05], [[True, False], [True, True]], thresholds) \
        == pytest.approx(0.05)
    high_reads_low = trace.implied_threshold_error([0.03, 0.0], [[False, False], [True, False]], thresholds)
    assert high_reads_low == pytest.approx(0.13)


def test_skip_leaves_out_early_conversions():
    inputs = np.concatenate([[0.38, 0.38], 0.6 * INPUTS])
    figures = trace.pipeline_figures(pipeline(inputs, shift1=0.08), VDD, skip=2.5 * PERIOD)
    assert figures["stage1_threshold_error_mv"] == 0


def test_a_decision_between_levels_fails():
    data = pipeline(INPUTS)
    data["s2_3"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(measure.MeasureError):
        trace.pipeline_figures(data, VDD, skip=0)


def test_a_missing_column_fails(tmp_path):
    data = pipeline(INPUTS)
    names = [column for column in trace.COLUMNS if column != "v(s3_4)"]
    table = np.column_stack([data["time"]] + [data[name] for name, node in trace.NODE.items()
                                              if f"v({node})" in names])
    np.savetxt(tmp_path / "trace.txt", table, header="time " + " ".join(names), comments="")
    with pytest.raises(measure.MeasureError):
        trace.read_trace(str(tmp_path / "trace.txt"))


def test_transfer_fit_finds_gain_step_and_offset():
    volts = np.linspace(-0.45, 0.45, 40)
    count = np.digitize(volts, trace.MDAC_THRESHOLDS)
    residue = 3.96 * volts - 0.505 * (count - 3) + 0.002
    gain, step, offset = trace.transfer_fit(volts, count, residue)
    assert gain == pytest.approx(3.96)
    assert step == pytest.approx(0.505)
    assert offset == pytest.approx(0.002)


def test_a_low_stage_gain_is_reported_negative():
    data = pipeline(INPUTS)
    figures = trace.pipeline_figures(data, VDD, skip=0)
    assert abs(figures["stage1_gain_error_pct"]) < 1e-6
    assert abs(figures["stage2_dac_step_error_pct"]) < 1e-6
    # a residue 2 % short of its ideal at every conversion
    for side in ("r1p", "r1n"):
        data[side] = 0.6 + 0.98 * (data[side] - 0.6)
    figures = trace.pipeline_figures(data, VDD, skip=0)
    assert figures["stage1_gain_error_pct"] == pytest.approx(-2, abs=1e-6)
    assert figures["stage1_dac_step_error_pct"] == pytest.approx(-2, abs=1e-6)


def test_one_code_cannot_be_fitted():
    with pytest.raises(measure.MeasureError):
        trace.transfer_fit([0.1, 0.11, 0.12, 0.13], [4, 4, 4, 4], [0, 0.04, 0.08, 0.12])


def test_stage3_transfer_uses_its_own_sampling_edge():
    data = pipeline(INPUTS)
    offset = np.mod(data["time"], PERIOD)
    # MDAC2 goes open-loop after phi1e falls: r2 drops 5 % before lat1 reads it, 2.5 % at the
    # crossing itself. Edges move by a grid step here and there, hence the loose bounds.
    moved = (offset > 25.22e-9) & (offset < 28e-9)
    for side in ("r2p", "r2n"):
        data[side] = np.where(moved, 0.6 + 0.95 * (data[side] - 0.6), data[side])
    figures = trace.pipeline_figures(data, VDD, skip=0)
    assert figures["stage3_residue_error_mv"] < 2
    assert abs(figures["stage3_gain_error_pct"]) < 0.05

    for side in ("r3p", "r3n"):
        data[side] = 0.6 + 0.98 * (data[side] - 0.6)
    figures = trace.pipeline_figures(data, VDD, skip=0)
    assert figures["stage3_gain_error_pct"] == pytest.approx(-2, abs=0.05)


def test_later_stages_start_with_the_first_sample():
    data = pipeline(INPUTS)
    offset = data["time"] - PERIOD
    # flash decisions of conversion 1 all high
    wrong = (offset >= 99.8e-9) & (offset < 149.8e-9)
    for k in range(1, 8):
        data[f"f{k}"] = np.where(wrong, VDD, data[f"f{k}"])
    assert trace.pipeline_figures(data, VDD, skip=0.5 * PERIOD)["flash_threshold_error_mv"] > 10
    assert trace.pipeline_figures(data, VDD, skip=2.5 * PERIOD)["flash_threshold_error_mv"] == 0


def test_too_few_sampling_edges_fail():
    data = pipeline(INPUTS)
    data["phi2e"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        trace.pipeline_figures(data, VDD, skip=0)
