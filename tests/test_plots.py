import numpy as np
import pytest

from pearl import plots


def test_spectrum_puts_the_signal_at_zero_db():
    index = np.arange(64)
    codes = 256 + 200 * np.sin(2 * np.pi * 29 * index / 64) + 2 * np.sin(2 * np.pi * 5 * index / 64)
    level = plots.spectrum_db(codes)
    assert level[29] == pytest.approx(0.0)
    assert level[5] == pytest.approx(20 * np.log10(2 / 200), abs=0.01)
    assert level[7] < -150


def test_spectrum_of_a_record_without_signal_fails():
    with pytest.raises(ValueError):
        plots.spectrum_db(np.full(64, 256.0))
