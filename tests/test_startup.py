from pathlib import Path

import numpy as np
import pytest

from tsense import startup

CASES = Path(__file__).parent / "cases"
TIME = np.arange(0, 3.4e-6, 1e-9)


def rising(start, tau, final=0.7):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_exponential_settles_at_known_time(tau):
    # within 2% after tau * ln(50), plus half the trailing smoothing span
    expected = 1.2e-6 + tau * np.log(50) - startup.RAMP_END + startup.SMOOTHING / 2
    assert startup.settle_time(TIME, rising(1.2e-6, tau)) == pytest.approx(expected, abs=3e-9)


def test_settled_before_ramp_end_gives_zero():
    assert startup.settle_time(TIME, rising(0.2e-6, 20e-9)) == 0.0


def test_ripple_within_one_period_is_averaged():
    ripple = 0.05 * np.sin(2 * np.pi * TIME / 8e-9)
    assert startup.settle_time(TIME, rising(0.2e-6, 20e-9) + ripple) == pytest.approx(0.0, abs=1e-9)


def test_still_moving_fails():
    with pytest.raises(startup.MeasureError):
        startup.settle_time(TIME, rising(1.2e-6, 1e-6))


@pytest.mark.parametrize("order", [(30e-9, 200e-9), (200e-9, 30e-9)])
def test_slowest_node_is_taken_in_both_orders(order):
    waves = {"time": TIME}
    for node, tau in zip(startup.NODES, order + (10e-9,) * 3):
        waves[f"v({node.format('a')})"] = rising(1.2e-6, tau)
    worst, _ = startup.settle_figures(waves, "a")
    expected = 1.2e-6 + 200e-9 * np.log(50) - startup.RAMP_END + startup.SMOOTHING / 2
    assert worst == pytest.approx(expected, abs=3e-9)


def test_supply_change_known_answer():
    time = np.arange(0, 6e-6, 10e-9)
    vdd = np.where(time < 3.02e-6, 1.78, 1.82)
    vbn = np.where(time < 3.02e-6, 0.700, 0.7007)
    result = startup.supply_change_pct({"time": time, "v(vdd)": vdd, "v(vbn)": vbn})
    assert result == pytest.approx(0.1, rel=1e-6)


def test_supply_at_wrong_level_fails():
    time = np.arange(0, 6e-6, 10e-9)
    waves = {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(vbn)": np.full_like(time, 0.7)}
    with pytest.raises(startup.MeasureError):
        startup.supply_change_pct(waves)


@pytest.mark.parametrize("name", ["startup_missing.raw", "startup_empty.raw", "startup_garbled.raw"])
@pytest.mark.parametrize("mode", [[], ["supply"]])
def test_bad_rawfiles_fail(name, mode, capsys):
    assert startup.main(mode + [str(CASES / name)]) != 0
    assert "startup:" in capsys.readouterr().err
