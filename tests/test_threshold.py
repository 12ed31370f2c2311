import numpy as np
import pytest

from pearl import measure, threshold

VDD = 1.2
PERIOD = 50e-9
STEP = 0.05e-9
PERIODS = 47
FALL = 1.2e9                 # V/s of the latch outputs' mean after the clock rises
TAU = 0.1e-9                 # regeneration time constant
GAIN = 0.05                  # latch difference per volt of overdrive where the outputs' mean crosses 0.8 vdd
DECAY = 0.03e-9              # decay, once regeneration starts, of a latch difference against the decision


def schedule():
    """Per period: input of each watched comparator and the common modes, as in the deck."""
    sub, flash = 0.3125, 0.375
    count = len(threshold.LEVELS)
    rows = []
    for n in range(PERIODS):
        row = {"hold": 0.0, "pincm": 0.6, "r1": 0.0, "r2": 0.0, "r3": 0.0, "quiet": 0.0}
        if 2 <= n < 2 + 3 * count:
            row["hold"] = sub + threshold.LEVELS[(n - 2) % count]
            row["pincm"] = (0.6, 0.591, 0.609)[(n - 2) // count]
        for key, first, ideal in (("r1", 24, sub), ("r2", 31, sub), ("r3", 38, flash)):
            if first <= n < first + count:
                row[key] = ideal + threshold.LEVELS[n - first]
                if key != "r2":
                    row["quiet"] = row[key]
        rows.append(row)
    return rows


def write_record(path, trips, mode_offset=0.0, slope=0.0, aperture=0.0, drop=None, mode_steps=None,
                 pin_kick=0.0, reversal=None, flat=None, early=None, movement=None, input_kick=0.0):
    """A wrdata record of the threshold bench with known trip points.

    trips maps each watched comparator to its trip point at a 0.6 V common mode. slope is the
    fractional trip shift per volt of the comparator's input common mode, and mode_offset moves every
    MDAC output's common mode. reversal maps a comparator to a latch difference against its decision
    that decays once regeneration starts, and the latch outputs of the comparator named flat never part.
    """
    time = np.arange(0, PERIODS * PERIOD + 12e-9, STEP)
    n = np.minimum((time // PERIOD).astype(int), PERIODS - 1)
    phase = time % PERIOD
    lat1 = np.where((phase >= 36e-9) & (phase < 46e-9), VDD, 0.0)
    lat2 = np.where((phase >= 11e-9) & (phase < 21e-9), VDD, 0.0)
    phi2 = np.where((phase >= 38e-9) | (phase < 11e-9), VDD, 0.0)
    rows = schedule()
    for period, residue in (early or {}).items():
        rows[period]["r3"] = residue
    value = {key: np.array([rows[k][key] for k in n]) for key in rows[0]}
    # stage 2 and later read the residue of the previous period after the half-period edge
    shifted = {key: np.array([rows[max(k - (1 if phase_k < 36e-9 else 0), 0)][key]
                              for k, phase_k in zip(n, phase)]) for key in ("r1", "r3")}
    value["r1"], value["r3"] = shifted["r1"], shifted["r3"]
    # residue 2 steps by movement[n] in the nanosecond before lat1, and residue 1 is kicked for 0.15 ns
    # after each lat2 edge, before the latch regenerates
    step = np.array([(movement or {}).get(k, 0.0) for k in n])
    value["r2"] = value["r2"] + step * ((phase >= 35.4e-9) & (phase < 46e-9))
    value["r1"] = value["r1"] + input_kick * ((phase >= 11e-9) & (phase < 11.15e-9))
    hold_mode = value["pincm"]
    # the pins dip while the switches open, in the 0.5 ns before lat1
    pins = value["pincm"] - pin_kick * ((phase >= 35.5e-9) & (phase < 36e-9))
    columns = {"time": time, "lat1": lat1, "lat2": lat2, "phi2": phi2, "pincm": pins,
               "holdp": hold_mode + value["hold"] / 2, "holdn": hold_mode - value["hold"] / 2,
               "qp": 0.6 + value["quiet"] / 2, "qn": 0.6 - value["quiet"] / 2}
    extra = np.array([(mode_steps or {}).get(k, 0.0) for k in n])
    for stage in ("r1", "r2", "r3"):
        columns[f"{stage}p"] = 0.6 + mode_offset + extra + value[stage] / 2
        columns[f"{stage}n"] = 0.6 + mode_offset + extra - value[stage] / 2
    # the ramp period moves the hold against a still MDAC1 residue
    last = n == threshold.RAMP_PERIOD
    columns["holdp"] = np.where(last, 0.6 + aperture / 2, columns["holdp"])
    columns["holdn"] = np.where(last, 0.6 - aperture / 2, columns["holdn"])
    sources = {"sub1": ("holdp", "holdn", lat1), "sub2": ("r1p", "r1n", lat2),
               "sub3": ("r2p", "r2n", lat1), "flash": ("r3p", "r3n", lat2), "quiet": ("qp", "qn", lat1)}
    for name, trip in trips.items():
        plus, minus, clock = sources[name.split("_")[0]]
        x = columns[plus] - columns[minus]
        mode = (columns[plus] + columns[minus]) / 2
        shifted_trip = trip * (1 + slope * (0.6 - mode))
        rising = np.concatenate([[False], (clock[1:] > 0) & (clock[:-1] == 0)])
        since = np.zeros_like(time)
        started = -1.0
        for k in range(time.size):
            if rising[k]:
                started = time[k]
            since[k] = time[k] - started if started >= 0 and clock[k] > 0 else 0.0
        # the outputs' mean crosses 0.8 vdd 0.2 ns after the edge, and their difference grows from there
        growth = GAIN * (x - shifted_trip) * np.exp((since - 0.2e-9) / TAU)
        against = (-np.sign(x - shifted_trip) * (reversal or {}).get(name, 0.0)
                   * np.exp(-np.maximum(since - 0.2e-9, 0.0) / DECAY))
        difference = np.where(since > 0, np.clip(growth + against, -VDD, VDD), 0.0)
        if name == flat:
            difference = np.zeros_like(time)
        mean = np.where(since > 0, np.maximum(VDD - FALL * since, VDD / 2), VDD)
        columns[f"{name}_outa"] = mean - difference / 2
        columns[f"{name}_outb"] = mean + difference / 2
    names = [key for key in columns if key != "time" and (drop is None or key != drop)]
    table = np.column_stack([columns["time"]] + [columns[key] for key in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="")


def ideal_trips(error=0.0, flash_error=0.0, quiet=0.0):
    trips = {}
    for name, _, _, ideal in threshold.WATCHED:
        if name.startswith("quiet"):
            trips[name] = ideal + quiet
        elif name.startswith("flash"):
            trips[name] = ideal + np.sign(ideal) * flash_error
        else:
            trips[name] = ideal + np.sign(ideal) * error
    return trips


def run(path):
    data = measure.read_wrdata(str(path), threshold.columns())
    return threshold.figures(data, VDD)


def test_zero_crossing_of_a_line_in_either_order():
    assert threshold.zero_crossing([(0.30, -2.0), (0.32, 2.0)]) == pytest.approx(0.31)
    assert threshold.zero_crossing([(0.32, 3.0), (0.30, -1.0)]) == pytest.approx(0.305)


def test_zero_crossing_refuses_a_falling_or_short_record():
    with pytest.raises(measure.MeasureError):
        threshold.zero_crossing([(0.30, 2.0), (0.32, -2.0)])
    with pytest.raises(measure.MeasureError):
        threshold.zero_crossing([(0.30, 2.0)])


def test_imbalance_extrapolated_to_the_start_of_regeneration():
    time = np.linspace(0, 2e-9, 2001)
    mean = np.maximum(VDD - 1.2e9 * time, 0.6)
    # mean crosses 0.96 V at 0.2 ns, where the difference is 2 mV, and it grows tenfold in 0.23 ns
    difference = np.clip(2e-3 * np.exp((time - 0.2e-9) / 0.1e-9), -VDD, VDD)
    value = threshold.regeneration_imbalance(time, mean + difference / 2, mean - difference / 2, 0.0, VDD)
    assert value == pytest.approx(-2e-3, rel=0.02)
    value = threshold.regeneration_imbalance(time, mean - difference / 2, mean + difference / 2, 0.0, VDD)
    assert value == pytest.approx(2e-3, rel=0.02)


def test_imbalance_needs_growth():
    time = np.linspace(0, 2e-9, 2001)
    mean = np.maximum(VDD - 1.2e9 * time, 0.6)
    with pytest.raises(measure.MeasureError):
        threshold.regeneration_imbalance(time, mean, mean, 0.0, VDD)


def latch(time, imbalance, against):
    """Latch outputs whose growing part starts from imbalance at 0.2 ns, beside a part that then decays."""
    mean = np.maximum(VDD - 1.2e9 * time, 0.6)
    difference = (imbalance * np.exp((time - 0.2e-9) / 0.1e-9)
                  + against * np.exp(-np.maximum(time - 0.2e-9, 0.0) / DECAY))
    difference = np.clip(difference, -VDD, VDD)
    return mean - difference / 2, mean + difference / 2


def test_imbalance_after_a_sign_change_while_regenerating():
    # 2 mV against the decision when regeneration starts at 0.2 ns, 0.5 mV for it in the growing part:
    # the difference crosses zero about 30 ps later
    time = np.linspace(0, 2e-9, 4001)
    outa, outb = latch(time, 0.5e-3, -2e-3)
    difference = outb - outa
    assert difference[time <= 0.22e-9].max() < 0 < difference[-1]
    assert threshold.regeneration_imbalance(time, outa, outb, 0.0, VDD) == pytest.approx(0.5e-3, rel=0.08)
    assert threshold.regeneration_imbalance(time, outb, outa, 0.0, VDD) == pytest.approx(-0.5e-3, rel=0.08)


def test_imbalance_without_a_growth_window_fails():
    # the difference leaps from 0.2 mV against the decision to 0.2 V in one step
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6]) * 1e-9
    mean = np.array([1.2, 1.1, 1.0, 0.9, 0.8, 0.7, 0.6])
    difference = np.array([0.0, -1e-4, -2e-4, -2e-4, 0.2, 0.6, 1.0])
    with pytest.raises(measure.MeasureError):
        threshold.regeneration_imbalance(time, mean - difference / 2, mean + difference / 2, 0.0, VDD)


def evaluation(x, trip, unread=False):
    imbalance = None if unread else GAIN * (x - trip)
    return threshold.Evaluation(x, 0.6, 0.0, imbalance, 0.6, x > trip, 0.0, "no growth" if unread else None)


def search(trip, ideal=0.3125, order=1, unread=()):
    rows = [evaluation(ideal + level, trip, level in unread) for level in threshold.LEVELS]
    return threshold.threshold(rows[::order], ideal)


def test_search_finds_a_trip_near_either_end_in_either_order():
    for order in (1, -1):
        assert search(0.3125 - 0.0535, order=order) == pytest.approx(0.3125 - 0.0535, abs=1e-9)
        assert search(0.3125 + 0.0385, order=order) == pytest.approx(0.3125 + 0.0385, abs=1e-9)
        assert search(0.375 + 0.003, 0.375, order) == pytest.approx(0.375 + 0.003, abs=1e-9)


def test_search_reads_only_the_evaluations_beside_the_trip():
    # the imbalance saturates 10 mV from the trip, which lies midway between the 8 and 24 mV levels
    trip = 0.3125 + 0.016
    rows = [evaluation(0.3125 + level, trip) for level in threshold.LEVELS]
    rows = [row._replace(imbalance=GAIN * float(np.clip(row.input - trip, -0.010, 0.010))) for row in rows]
    assert threshold.threshold(rows, 0.3125) == pytest.approx(trip, abs=1e-9)


def test_search_beyond_the_bracket_fails_in_either_order():
    for order in (1, -1):
        for trip in (0.3125 - 0.057, 0.3125 + 0.041):
            with pytest.raises(threshold.NotBracketed):
                search(trip, order=order)


def test_search_replaces_an_unread_imbalance_by_the_next_on_its_side():
    # the trip lies between the 8 and 24 mV levels, and the 8 mV evaluation has no imbalance
    assert search(0.3125 + 0.012, unread=(0.008,)) == pytest.approx(0.3125 + 0.012, abs=1e-9)
    assert search(0.3125 + 0.012, order=-1, unread=(0.024,)) == pytest.approx(0.3125 + 0.012, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        search(0.3125 - 0.048, unread=(-0.056,))


def test_search_refuses_imbalances_against_the_decisions():
    rows = [evaluation(0.3125 + level, 0.3125) for level in threshold.LEVELS]
    # the evaluation 8 mV above decided high, but every imbalance says the trip is 30 mV up
    rows = [row._replace(imbalance=GAIN * (row.input - 0.3425)) for row in rows]
    with pytest.raises(measure.MeasureError) as error:
        threshold.threshold(rows, 0.3125)
    assert not isinstance(error.value, threshold.NotBracketed)


def test_search_needs_every_level_of_the_deck():
    rows = [evaluation(0.3125 + level, 0.3125) for level in threshold.LEVELS[:-1]]
    with pytest.raises(measure.MeasureError):
        threshold.threshold(rows, 0.3125)


def test_sign_change_while_regenerating_keeps_the_figures(tmp_path):
    write_record(tmp_path / "threshold.txt", ideal_trips(error=0.012), reversal={"sub3_high": 3e-3})
    misses, notes = [], []
    figures = threshold.figures(measure.read_wrdata(tmp_path / "threshold.txt", threshold.columns()), VDD,
                                misses, notes)
    assert not misses and not notes
    assert figures["sub3_error_mv"] == pytest.approx(12.0, abs=0.2)
    assert figures["sub2_error_mv"] == pytest.approx(12.0, abs=0.2)


def test_latch_that_never_parts_leaves_out_its_own_figures(tmp_path, capsys):
    write_record(tmp_path / "threshold.txt", ideal_trips(), flat="quiet_flash")
    assert threshold.main(["--dir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "flash_offset_mv" not in captured.out and "flash_kick_mv" not in captured.out
    assert "flash_error_mv" in captured.out and "sub2_kick_mv" in captured.out
    assert "imbalance not read" in captured.err and "quiet_flash" in captured.err


def test_exact_trip_points_give_zero_terms(tmp_path):
    write_record(tmp_path / "threshold.txt", ideal_trips())
    figures = run(tmp_path / "threshold.txt")
    for family in threshold.FAMILIES:
        for term in ("offset", "cm", "kick", "error"):
            assert abs(figures[f"{family}_{term}_mv"]) < 0.05


def test_kickback_is_told_from_the_cell_offset(tmp_path):
    # the cells trip 2 mV out on quiet sources, and 9 mV out in the converter
    write_record(tmp_path / "threshold.txt", ideal_trips(error=0.009, flash_error=0.009, quiet=0.002))
    figures = run(tmp_path / "threshold.txt")
    assert figures["sub2_error_mv"] == pytest.approx(9.0, abs=0.1)
    assert figures["sub2_offset_mv"] == pytest.approx(2.0, abs=0.1)
    assert figures["sub2_kick_mv"] == pytest.approx(7.0, abs=0.1)


def test_common_mode_term_follows_the_mdac_output(tmp_path):
    # 10 % a volt, outputs 20 mV low: 0.2 % of 312.5 mV is 0.625 mV more threshold
    write_record(tmp_path / "threshold.txt", ideal_trips(), mode_offset=-0.020, slope=0.1)
    figures = run(tmp_path / "threshold.txt")
    assert figures["sub2_mode_mv"] == pytest.approx(-20.0, abs=0.1)
    assert figures["sub2_cm_mv"] == pytest.approx(0.625, abs=0.05)
    assert figures["flash_cm_mv"] == pytest.approx(0.75, abs=0.05)
    assert abs(figures["sub2_kick_mv"]) < 0.05
    assert figures["sub1_band_low_mv"] == pytest.approx(0.28, abs=0.02)
    assert figures["sub1_band_high_mv"] == pytest.approx(-0.28, abs=0.02)


def test_worst_mode_is_kept_in_either_order(tmp_path):
    # sub-ADC3 reads residue 2 in periods 31 to 37
    write_record(tmp_path / "a.txt", ideal_trips(), mode_steps={32: -0.004, 35: 0.011})
    write_record(tmp_path / "b.txt", ideal_trips(), mode_steps={32: -0.011, 35: 0.004})
    assert run(tmp_path / "a.txt")["sub3_mode_mv"] == pytest.approx(11.0, abs=0.1)
    assert run(tmp_path / "b.txt")["sub3_mode_mv"] == pytest.approx(-11.0, abs=0.1)


def test_a_residue_near_a_threshold_outside_its_samples_is_not_used(tmp_path):
    # in period 3, while the MDACs wake up, residue 3 passes the flash threshold 80 mV below vcm
    write_record(tmp_path / "plain.txt", ideal_trips())
    write_record(tmp_path / "woken.txt", ideal_trips(), mode_steps={3: -0.08}, early={3: 0.37})
    plain, woken = run(tmp_path / "plain.txt"), run(tmp_path / "woken.txt")
    assert woken["flash_mode_mv"] == pytest.approx(plain["flash_mode_mv"], abs=0.01)
    assert woken["flash_error_mv"] == pytest.approx(plain["flash_error_mv"], abs=0.01)


@pytest.mark.parametrize("steps", [{32: 0.002, 35: 0.006}, {32: 0.006, 35: 0.002}])
def test_aperture_is_the_largest_residue_movement_in_either_order(tmp_path, steps):
    write_record(tmp_path / "threshold.txt", ideal_trips(), movement=steps)
    assert run(tmp_path / "threshold.txt")["sub3_aperture_mv"] == pytest.approx(6.0, abs=0.1)


def test_input_is_read_before_the_kick_of_the_latch_edge(tmp_path):
    write_record(tmp_path / "threshold.txt", ideal_trips(), input_kick=0.02)
    assert run(tmp_path / "threshold.txt")["sub2_error_mv"] == pytest.approx(0.0, abs=0.5)


def test_trip_inside_the_bracket_is_found_at_either_end(tmp_path):
    for shift in (0.036, -0.052):
        trips = ideal_trips()
        trips["sub2_high"] = 0.3125 + shift
        write_record(tmp_path / "threshold.txt", trips)
        misses = []
        figures = threshold.figures(measure.read_wrdata(tmp_path / "threshold.txt", threshold.columns()), VDD,
                                    misses)
        assert not misses
        assert figures["sub2_error_mv"] == pytest.approx(shift * 1e3, abs=0.1)


def test_trip_beyond_either_bracket_fails(tmp_path):
    # the sub-ADC2 evaluations sit from 56 mV below to 40 mV above 312.5 mV: a trip 44 mV high or
    # 60 mV low leaves them all on one side, so no sub-ADC2 threshold figure may be printed
    for shift in (0.044, -0.060):
        trips = ideal_trips()
        trips["sub2_high"] = 0.3125 + shift
        write_record(tmp_path / "threshold.txt", trips)
        data = measure.read_wrdata(tmp_path / "threshold.txt", threshold.columns())
        with pytest.raises(threshold.NotBracketed):
            threshold.threshold(threshold.evaluations(data, "sub2_high", "lat2", ("r1p", "r1n"), 0.3125, VDD),
                                0.3125)
        misses = []
        figures = threshold.figures(data, VDD, misses)
        assert "sub2_error_mv" not in figures and "sub2_kick_mv" not in figures
        assert len(misses) == 1 and misses[0].startswith("sub2_high")
        assert figures["sub3_error_mv"] == pytest.approx(0.0, abs=0.05)


def test_unbracketed_cell_offset_leaves_out_every_kick_term(tmp_path):
    trips = ideal_trips()
    trips["quiet_sub"] = 0.3125 - 0.060
    write_record(tmp_path / "threshold.txt", trips)
    figures = threshold.figures(measure.read_wrdata(tmp_path / "threshold.txt", threshold.columns()), VDD)
    for family in ("sub1", "sub2", "sub3"):
        assert f"{family}_kick_mv" not in figures and f"{family}_offset_mv" not in figures
        assert figures[f"{family}_error_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["flash_kick_mv"] == pytest.approx(0.0, abs=0.05)


def test_unbracketed_band_leaves_out_every_cm_and_kick_term(tmp_path):
    # 25 % a volt moves sub-ADC1's trip 70 mV at either end of the band, beyond both ends of the search
    write_record(tmp_path / "threshold.txt", ideal_trips(), slope=25.0)
    misses = []
    figures = threshold.figures(measure.read_wrdata(tmp_path / "threshold.txt", threshold.columns()), VDD,
                                misses)
    assert len(misses) == 2 and all(miss.startswith("sub1_high") for miss in misses)
    assert "cm_slope_pct_per_mv" not in figures
    for family in threshold.FAMILIES:
        assert f"{family}_cm_mv" not in figures and f"{family}_kick_mv" not in figures
        assert figures[f"{family}_error_mv"] == pytest.approx(0.0, abs=0.05)


def test_unbracketed_figure_is_not_printed(tmp_path, capsys):
    trips = ideal_trips()
    trips["sub2_high"] = 0.3125 + 0.044
    write_record(tmp_path / "threshold.txt", trips)
    assert threshold.main(["--dir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "sub2_error_mv" not in captured.out and "sub3_error_mv" in captured.out
    assert "not bracketed" in captured.err


def test_aperture_of_stage_one(tmp_path):
    write_record(tmp_path / "threshold.txt", ideal_trips(), aperture=0.006)
    assert run(tmp_path / "threshold.txt")["sub1_aperture_mv"] == pytest.approx(6.0, abs=0.05)


def test_missing_column_fails(tmp_path):
    write_record(tmp_path / "threshold.txt", ideal_trips(), drop="sub2_high_outb")
    with pytest.raises(measure.MeasureError):
        run(tmp_path / "threshold.txt")


def test_garbled_record_fails(tmp_path):
    (tmp_path / "threshold.txt").write_text("time lat1\n0 zero\n")
    assert threshold.main(["--dir", str(tmp_path)]) == 1


def test_pins_are_read_while_the_switches_track(tmp_path):
    write_record(tmp_path / "a.txt", ideal_trips(), mode_offset=-0.020, slope=0.1)
    write_record(tmp_path / "b.txt", ideal_trips(), mode_offset=-0.020, slope=0.1, pin_kick=0.02)
    quiet = threshold.figures(measure.read_wrdata(tmp_path / "a.txt", threshold.columns()), VDD)
    kicked = threshold.figures(measure.read_wrdata(tmp_path / "b.txt", threshold.columns()), VDD)
    assert kicked["sub1_band_low_mv"] == pytest.approx(quiet["sub1_band_low_mv"], abs=1e-6)
    assert kicked["sub1_band_high_mv"] == pytest.approx(quiet["sub1_band_high_mv"], abs=1e-6)
