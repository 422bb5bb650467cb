import numpy as np
import pytest

from tsense.freerun import figures, frequency_mhz
from tsense.measure import MeasureError


def square(period, stop=1.7e-6, step=20e-12):
    time = np.arange(0, stop, step)
    return {"time": time, "v(p0b)": np.where((time % period) < period / 2, 1.8, 0.0)}


def test_frequency_of_a_square_wave():
    assert frequency_mhz(square(8e-9)) == pytest.approx(125, rel=1e-3)


def test_stopped_ring_fails():
    time = np.arange(0, 1.7e-6, 20e-12)
    with pytest.raises(MeasureError):
        frequency_mhz({"time": time, "v(p0b)": np.where(time < 1.2e-6, 0.0, 1.8)})


def test_drift_is_half_range_over_mean():
    result = figures({-20: 110.0, 27: 120.0, 100: 130.0})
    assert result["f0_m20_mhz"] == 110.0
    assert result["f0_min_mhz"] == 110.0 and result["f0_max_mhz"] == 130.0
    assert result["drift_pct"] == pytest.approx(100 * 20 / 240)
