import pytest

from pearl import design, netlist, scaling, tables

CU1 = 150e-15
FLOOR = 20e-15
TOLERANCE = 1e-3


# EQUATION 1

def test_sampling_noise_unclamped():
    # units 150, 75 and 37.5 fF; 2kT/(4 Cu) at 85 C is 1.648264e-8 for stage 1, then /16 and /256
    expected = 1.648264e-8 + 3.296527e-8 / 16 + 6.593054e-8 / 256
    assert scaling.sampling_noise(0.5, 3, CU1, FLOOR, 85.0) == pytest.approx(expected, rel=TOLERANCE)


def test_sampling_noise_counts_floor():
    # alpha1 = 0.1 would give 15 and 1.5 fF, and both later stages are built at 20 fF
    expected = 1.648264e-8 + 1.236198e-7 / 16 + 1.236198e-7 / 256
    assert scaling.sampling_noise(0.1, 3, CU1, FLOOR, 85.0) == pytest.approx(expected, rel=TOLERANCE)


def test_alpha1_solves_budget():
    # stage 3 at the floor leaves 3.03447e-9 for stage 2, whose term is 1.030165e-9/alpha1
    assert scaling.solve_alpha1(2.0e-8, 3, CU1, FLOOR, 85.0) == pytest.approx(0.339487, rel=TOLERANCE)


def test_alpha1_stops_at_floor():
    assert scaling.solve_alpha1(2.65e-8, 3, CU1, FLOOR, 85.0) == pytest.approx(20 / 150, rel=TOLERANCE)


# EQUATION 2

def test_amplifier_noise():
    # 16kT omega = 7.91166e-11 at 85 C and 1e9 rad/s
    expected = (7.91166e-11 / (3 * 0.0625 * 1e-3) / 16
                + 7.91166e-11 / (3 * 0.04 * 0.5e-3) / 256
                + 7.91166e-11 / (3 * 0.04 * 0.25e-3) / 4096)
    value = scaling.amplifier_noise(1e-3, 0.5, [0.25, 0.2, 0.2], [1e9] * 3, 85.0)
    assert value == pytest.approx(expected, rel=TOLERANCE)
    assert value == pytest.approx(3.216687e-8, rel=TOLERANCE)


def test_gm1_from_noise_budget():
    gm1 = scaling.gm1_for_noise(3.216687e-8, 0.5, [0.25, 0.2, 0.2], [1e9] * 3, 85.0)
    assert gm1 == pytest.approx(1e-3, rel=TOLERANCE)


# EQUATION 3

def test_phase_margin_without_c1():
    # second pole gm2/CL = 2e9 against a 1e9 crossover
    assert scaling.phase_margin(1e9, 2e-3, 1e-12, 0.0, 1e-12) == pytest.approx(63.435, rel=TOLERANCE)


def test_phase_margin_with_c1():
    # CL + C1 + C1 CL/Cc = 2 pF, so the pole falls to the crossover
    assert scaling.phase_margin(1e9, 2e-3, 1e-12, 0.5e-12, 1e-12) == pytest.approx(45.0, rel=TOLERANCE)


def test_gm2_for_margin():
    assert scaling.gm2_for_margin(45.0, 1e9, 1e-12, 0.5e-12, 1e-12) == pytest.approx(2e-3, rel=TOLERANCE)


# CROSSOVERS

def test_cm_crossover():
    assert scaling.cm_crossover(0.9, 1e-4, 1e-13) == pytest.approx(9e8, rel=TOLERANCE)


def test_diff_crossover():
    assert scaling.diff_crossover(0.22, 1e-3, 2.2e-13) == pytest.approx(1e9, rel=TOLERANCE)


# STEP ERROR

def test_step_error_critical():
    # damping 1, natural frequency 2e8: (1 + 2) exp(-2)
    assert scaling.step_error(1e8, 4e8, 10e-9) == pytest.approx(0.406006, rel=TOLERANCE)


def test_step_error_ringing():
    # damping 0.5: exp(-1) (cos 1.732 + 0.577 sin 1.732)
    assert scaling.step_error(1e8, 1e8, 20e-9) == pytest.approx(0.150535, rel=TOLERANCE)


def test_step_error_overdamped():
    # damping 1.5: poles at 1.145898e8 and 7.854102e8
    assert scaling.step_error(1e8, 9e8, 10e-9) == pytest.approx(0.372170, rel=TOLERANCE)


# TABLES

def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.MosTable(tmp_path / "nmos_tt.csv")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nmos_tt.csv"
    path.write_text(",".join(tables.MOS_COLUMNS) + "\n1.3e-01,2.0e-01,3.7e-09,banana,1,1,1,1\n")
    with pytest.raises(tables.TableError):
        tables.MosTable(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "nmos_tt.csv"
    path.write_text(",".join(tables.MOS_COLUMNS) + "\n1.3e-01,2.0e-01\n")
    with pytest.raises(tables.TableError):
        tables.MosTable(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "nmos_tt.csv"
    path.write_text("l,vgs\n1,2\n")
    with pytest.raises(tables.TableError):
        tables.MosTable(path)


# LOADS

def test_next_load_takes_drawn_wiring():
    # stage 1 drives four 20 fF units, six comparator inputs of 5 fF and 150 fF of drawn wiring
    units = [150e-15, 20e-15, 20e-15]
    assert design.next_load(0, units, 3) == pytest.approx(260e-15, rel=TOLERANCE)


def test_last_load_is_the_flash():
    # seven flash inputs of 5 fF and 15 fF of estimated wiring
    units = [150e-15, 20e-15, 20e-15]
    assert design.next_load(2, units, 3) == pytest.approx(50e-15, rel=TOLERANCE)


# FINGERS

def test_finger_moves_to_grid():
    # 6.35 um in two fingers is 3.175 um each, drawn as 3.18 um
    line = netlist.mos("XM", "d", "g", "s", "b", "pmos", 6.35, 0.25, 2)
    assert "w=6.36u l=0.25u ng=2" in line


def test_finger_on_grid_is_kept():
    line = netlist.mos("XM", "d", "g", "s", "b", "nmos", 64.0, 1.0, 16)
    assert "w=64u l=1u ng=16" in line
