import math

import pytest

from pearl import leakage, measure

TABLE = [
    {"kind": "nmos", "l_um": 0.13, "ioff_per_um": 2e-9},
    {"kind": "nmos", "l_um": 0.5, "ioff_per_um": 1.3e-8},
    {"kind": "nmos", "l_um": 1.0, "ioff_per_um": 1.2e-8},
    {"kind": "pmos", "l_um": 0.13, "ioff_per_um": 4e-9},
    {"kind": "pmos", "l_um": 0.5, "ioff_per_um": 3e-10},
]

SLOPE = {"nmos": 20.0, "pmos": 20.0}

SHOW = """ Vsource: Independent voltage source
     device                   vd2                   vdd
          w             ?????????             ?????????
      ctype             ?????????             ?????????

 PSP103VA: A simulator independent device loaded with OSDI
     device              n.xa.off              n.xb.on            n.xc.stack
      model                 xa:nm                 xb:nm                 xc:nm
          w                 2e-06                 4e-06                 8e-06
          l               1.3e-07               1.3e-07               1.3e-07
          m                     1                     1                     1
        vds                  1.32                 1e-06                   0.3
        vgs                     0                  1.32                     0
        vth                  0.37                  0.37                  0.37
      ctype                     1                     1                     1
     device              n.xd.poff
      model                 xd:pm
          w                 1e-06
          l                 5e-07
          m                     2
        vds                  1.32
        vgs                 0.001
        vth                  0.28
      ctype                    -1
"""


def write(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    return str(path)


def test_only_single_off_devices_across_the_supply_count(tmp_path):
    devices = leakage.read_show(write(tmp_path, SHOW))
    assert [device["name"] for device in devices] == ["n.xa.off", "n.xb.on", "n.xc.stack", "n.xd.poff"]
    width, current = leakage.estimate(devices, TABLE, 1.32, SLOPE)
    # 2 um NMOS at 0.13 um and a 2 x 1 um PMOS at 0.5 um with 1 mV of gate bias
    assert width == pytest.approx(4.0)
    assert current == pytest.approx(2 * 2e-9 + 2 * 3e-10 * math.exp(0.02))


def test_a_gate_past_its_source_leaks_less(tmp_path):
    devices = leakage.read_show(write(tmp_path, SHOW))
    reverse = [dict(device, vgs=-0.05) if device["name"] == "n.xa.off" else device for device in devices]
    _, forward_current = leakage.estimate(devices, TABLE, 1.32, SLOPE)
    _, reverse_current = leakage.estimate(reverse, TABLE, 1.32, SLOPE)
    assert forward_current - reverse_current == pytest.approx(2 * 2e-9 * (1 - math.exp(-1)))


def test_interpolation_in_length_and_the_longest_row():
    assert leakage.ioff_per_um(TABLE, "nmos", 0.13) == pytest.approx(2e-9)
    between = leakage.ioff_per_um(TABLE, "nmos", 0.3)
    assert 2e-9 < between < 1.3e-8
    assert leakage.ioff_per_um(TABLE, "nmos", 10.0) == pytest.approx(1.2e-8)
    assert leakage.ioff_per_um(TABLE, "pmos", 0.13) > leakage.ioff_per_um(TABLE, "pmos", 0.5)


@pytest.mark.parametrize("kind, low, high", [("nmos", 2e-9, 1.3e-8), ("pmos", 4e-9, 3e-10)])
def test_interpolation_is_logarithmic_in_current(kind, low, high):
    # a third of the way from 0.13 to 0.5 um: the geometric, not the arithmetic, third
    length = 0.13 + (0.5 - 0.13) / 3
    expected = low * (high / low) ** (1 / 3)
    assert leakage.ioff_per_um(TABLE, kind, length) == pytest.approx(expected, rel=1e-6)


def test_a_missing_value_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        leakage.read_show(write(tmp_path, SHOW.replace("               1.3e-07               1.3e-07"
                                                       "               1.3e-07",
                                                       "               1.3e-07             ?????????"
                                                       "               1.3e-07")))


def test_a_short_row_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        leakage.read_show(write(tmp_path, SHOW.replace("        vth                  0.37                  0.37"
                                                       "                  0.37",
                                                       "        vth                  0.37")))


def test_no_mos_block_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        leakage.read_show(write(tmp_path, SHOW.split(" PSP103VA")[0]))
