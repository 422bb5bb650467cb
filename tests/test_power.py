import numpy as np
import pytest

from conftest import load_case, square
from tsense import power
from tsense.measure import MeasureError

CASE = load_case("power_frames.json")


def supply_waves(case):
    time = np.arange(0.0, 2200.0, 0.01)
    current = np.full_like(time, case["base_ua"])
    for name in ("inside", "outside"):
        begin, end = case[f"pulse_{name}_ns"]
        current[(time >= begin) & (time < end)] += case[f"pulse_{name}_ua"]
    return {
        "time": time * 1e-9,
        "i(vdd)": -current * 1e-6,
        "v(start_d)": square(time, case["starts_ns"], 1900.0, case["vdd"]),
    }


def test_mean_power_over_one_frame():
    assert power.frame_power_uw(supply_waves(CASE), CASE["vdd"]) == pytest.approx(CASE["total_uw"], rel=2e-3)


def test_current_sign_is_load_positive():
    waves = supply_waves(CASE)
    waves["i(vdd)"] = -waves["i(vdd)"]
    assert power.frame_power_uw(waves, CASE["vdd"]) < 0


def test_one_start_is_not_a_frame():
    waves = supply_waves(CASE)
    waves["v(start_d)"] = square(waves["time"] * 1e9, [100.0], 1900.0, CASE["vdd"])
    with pytest.raises(MeasureError, match="two START"):
        power.frame_power_uw(waves, CASE["vdd"])


def wake_waves(wake_ua, frame_ua, vdd=1.8):
    time = np.arange(0.0, 3700.0, 0.02)
    current = np.where(time < 1680.0, wake_ua, frame_ua)
    return {
        "time": time * 1e-9,
        "i(vdd)": -current * 1e-6,
        "v(start_d)": square(time, [1680.6, 3664.6], 1900.0, vdd),
        "v(rst_n)": square(time, [20.0], 4000.0, vdd),
    }


def test_single_conversion_counts_the_wake_and_three_frames():
    wake_nj, frame_nj, single_nj = power.single_conversion_nj(wake_waves(100.0, 200.0), 1.8, 2)
    assert wake_nj == pytest.approx(100e-6 * 1.8 * 1660.6e-9 * 1e9, rel=2e-3)
    assert frame_nj == pytest.approx(200e-6 * 1.8 * 1984e-9 * 1e9, rel=2e-3)
    assert single_nj == pytest.approx(wake_nj + 3 * frame_nj)


def test_energy_needs_one_release():
    waves = wake_waves(100.0, 200.0)
    waves["v(rst_n)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="rst_n must rise once"):
        power.single_conversion_nj(waves, 1.8, 2)
