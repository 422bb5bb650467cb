import numpy as np
import pytest

from conftest import load_case, square
from tsense import power
from tsense.interval import BenchError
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
    """The logic's source over a 16-cycle wake from aen's rise at 40 ns and a frame from 208 ns."""
    time = np.arange(0.0, 2300.0, 0.02)
    current = np.where(time < 208.0, wake_ua, frame_ua)
    current[time < 40.0] = 0.0
    return {
        "time": time * 1e-9,
        "i(vddd)": -current * 1e-6,
        "v(start_d)": square(time, [208.0, 2192.0], 1900.0, vdd),
        "v(aen_d)": square(time, [40.0], 4000.0, vdd),
    }


def test_wake_power_between_aen_and_the_first_launch():
    waves = wake_waves(50.0, 200.0)
    assert power.wake_power_uw(waves, 1.8, 16, power.LOGIC) == pytest.approx(50.0 * 1.8, rel=2e-3)


def test_wake_power_refuses_a_launch_inside_the_wake():
    with pytest.raises(MeasureError, match="inside the wake"):
        power.wake_power_uw(wake_waves(50.0, 200.0), 1.8, 40, power.LOGIC)


def test_wake_power_needs_one_aen_rise():
    waves = wake_waves(50.0, 200.0)
    waves["v(aen_d)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="aen must rise once"):
        power.wake_power_uw(waves, 1.8, 16, power.LOGIC)


def test_single_conversion_counts_the_wake_and_three_frames():
    single = power.single_conversion_nj(100.0, 200.0, 200, 2)
    wake_nj = 100e-6 * (200 + 5) * 8e-9 * 1e9
    frames_nj = 200e-6 * 3 * 248 * 8e-9 * 1e9
    assert single == pytest.approx(wake_nj + frames_nj)


def test_deck_wake_read_from_the_build(tmp_path):
    (tmp_path / "synth.ys").write_text("read_slang -G K_EDGE=0 -G WAKE_CYCLES=16 rtl/tsense_ctrl.sv\n")
    assert power.built_wake_cycles(tmp_path) == 16


def test_deck_wake_without_a_build_fails(tmp_path):
    with pytest.raises(BenchError, match="can't read WAKE_CYCLES"):
        power.built_wake_cycles(tmp_path)
