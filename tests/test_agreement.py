import numpy as np
import pytest

from pearl import agreement


def test_equal_records_agree():
    codes = np.arange(100, 164)
    assert agreement.compare(codes, codes) == (0.0, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_one_code_two_lsb_apart_in_either_direction(order):
    transistor = np.arange(100, 164)
    modelled = transistor.copy()
    modelled[10] += 2 * order
    modelled[20] += order
    rms, apart = agreement.compare(transistor, modelled)
    assert rms == pytest.approx(np.sqrt(5 / 64))
    assert apart == 1


def test_records_of_different_length_fail():
    with pytest.raises(agreement.AgreementError):
        agreement.compare(np.arange(64), np.arange(63))


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.read_codes(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("12\nabc\n")
    with pytest.raises(agreement.AgreementError):
        agreement.read_codes(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(["5"] * 63))
    with pytest.raises(agreement.AgreementError):
        agreement.read_codes(short)
    beyond = tmp_path / "beyond.txt"
    beyond.write_text("\n".join(["5"] * 63 + ["512"]))
    with pytest.raises(agreement.AgreementError):
        agreement.read_codes(beyond)
