"""IBIAS error figure: a shifted bias current read through the nominal trim."""

import numpy as np
import pytest

from tsense import ibias
from tsense.measure import MeasureError

TEMPS = ibias.TEMPS


def test_known_error_and_bow():
    # nominal falls 4 ns/C; the shifted line is 20 ns shorter everywhere and bows by +0.5 ns at 45 C
    nominal = [1200 - 4 * t for t in TEMPS]
    high = [1200 - 4 * t - 20 + (0.5 if t == 45 else 0) for t in TEMPS]
    result = ibias.figures(nominal, high)
    assert result["err_27_c"] == pytest.approx(5.0)
    assert result["err_m20_c"] == pytest.approx(5.0)
    assert result["bow_change_ns"] == pytest.approx(0.5)


def test_sign_follows_direction():
    nominal = [1200 - 4 * t for t in TEMPS]
    longer = [value + 8 for value in nominal]
    shorter = [value - 8 for value in nominal]
    assert ibias.figures(nominal, longer)["err_27_c"] == pytest.approx(-2.0)
    assert ibias.figures(nominal, shorter)["err_27_c"] == pytest.approx(2.0)


def test_worst_picks_largest_in_both_orders():
    nominal = [1200 - 4 * t for t in TEMPS]
    high = list(nominal)
    high[0] -= 12   # -20 C reads 3 C hot
    high[-1] += 4   # 100 C reads 1 C cold
    assert ibias.figures(nominal, high)["ibias_err_c"] == pytest.approx(3.0)
    high = list(nominal)
    high[0] -= 4
    high[-1] += 12
    assert ibias.figures(nominal, high)["ibias_err_c"] == pytest.approx(-3.0)


def test_flat_nominal_fails():
    with pytest.raises(MeasureError):
        ibias.figures([1000.0] * len(TEMPS), [990.0] * len(TEMPS))


def test_missing_rawfile_fails(tmp_path):
    assert ibias.main([str(tmp_path)]) == 1


def test_garbled_rawfile_fails(tmp_path):
    for temp in TEMPS:
        (tmp_path / f"ibias_error_{temp}.raw").write_bytes(b"not a rawfile")
    assert ibias.main([str(tmp_path)]) == 1


def test_missing_stop_fails():
    time = np.linspace(0, 2e-6, 2001)
    start = np.where(time > 50e-9, 1.8, 0.0)
    waves = {"time": time, "v(start_source)": start, "v(stop_nominal)": np.zeros_like(time),
             "v(stop_high)": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        ibias.delays_ns(waves)
