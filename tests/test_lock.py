from pathlib import Path

import numpy as np
import pytest

from tsense import lock

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 8e-9
STEP = 5e-12


def square(time, rises, falls):
    """Rail-to-rail wave with 20 ps linear edges at the given mid-level times."""
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave += np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - fall) / 20e-12 + 0.5, 0, 1)
    return VDD * np.clip(wave, 0, 1)


def ring_waves(lag_of_cycle, widths, cycles=30, start_cycle=1):
    """REF plus three ring phases; p0 rises lag_of_cycle(n) after the n-th REF rise."""
    time = np.arange(0, (cycles + 3) * PERIOD, STEP)
    ref_rises = np.arange(start_cycle, cycles + 3) * PERIOD
    waves = {"time": time, "v(refin)": square(time, ref_rises, ref_rises + PERIOD / 2)}
    offsets = np.concatenate([[0], np.cumsum(widths)])
    p0_rises = np.array([ref + lag_of_cycle(n) for n, ref in enumerate(ref_rises)])
    # edge k of a cycle sits offsets[k] after p0 rises, in STATE_ORDER
    times = {key: p0_rises + offsets[k + 1] for k, key in enumerate(lock.STATE_ORDER)}
    times[("p0", "rise")] = p0_rises
    for phase in ("p0", "p1", "p2"):
        rises, falls = times[(phase, "rise")], times[(phase, "fall")]
        if falls[0] < rises[0]:
            rises = np.concatenate([[rises[0] - PERIOD], rises])
        waves[f"v({phase}b)"] = square(time, rises, falls[: len(rises)])
    return waves


WINDOW = (3 * PERIOD, 25 * PERIOD)
WIDTHS = np.array([1.1, 1.2, 1.5, 1.3, 1.4, 1.5]) * 1e-9


def test_locked_ring_known_answer():
    result = lock.figures(ring_waves(lambda n: 4.3e-9, WIDTHS), WINDOW)
    assert result["freq_err_ppm"] < 1
    assert result["lag_min_ns"] == pytest.approx(4.3, abs=2e-3)
    assert result["lag_max_ns"] == pytest.approx(4.3, abs=2e-3)
    for index, width in enumerate(WIDTHS):
        assert result[f"width{index}_ns"] == pytest.approx(width * 1e9, abs=2e-3)


def test_width_error_known_answer():
    result = lock.figures(ring_waves(lambda n: 4.3e-9, WIDTHS), WINDOW)
    assert result["width_err_ns"] == pytest.approx(8 / 6 - 1.1, abs=2e-3)


@pytest.mark.parametrize("widths, worst", [([1.0, 1.3, 1.4, 1.4, 1.4, 1.5], 1 / 3),
                                           ([1.2, 1.3, 1.3, 1.3, 1.3, 1.6], 1.6 - 4 / 3)])
def test_width_error_picks_the_worst_side_in_both_orders(widths, worst):
    assert lock.width_error_ns(np.array(widths) * 1e-9) == pytest.approx(worst, abs=1e-9)


def test_fast_ring_frequency_error():
    # period 1% short: p0 slips 80 ps a cycle
    waves = ring_waves(lambda n: 2e-9 - n * 0.08e-9, WIDTHS * 0.99)
    result = lock.figures(waves, WINDOW)
    assert result["freq_err_ppm"] == pytest.approx(1e4 / 0.99, rel=0.01)


@pytest.mark.parametrize("slope", [+0.02e-9, -0.02e-9])
def test_lag_extremes_in_both_orders(slope):
    waves = ring_waves(lambda n: 4e-9 + slope * n, WIDTHS)
    result = lock.figures(waves, WINDOW)
    cycles = [n for n in range(30) if WINDOW[0] <= (n + 1) * PERIOD < WINDOW[1] - PERIOD]
    lags = [4 + slope * 1e9 * n for n in cycles]
    assert result["lag_min_ns"] == pytest.approx(min(lags), abs=2e-3)
    assert result["lag_max_ns"] == pytest.approx(max(lags), abs=2e-3)


def test_lag_wraps_into_one_period():
    result = lock.figures(ring_waves(lambda n: 8.5e-9, WIDTHS), WINDOW)
    assert result["lag_min_ns"] == pytest.approx(0.5, abs=2e-3)


def test_swapped_phases_fail():
    waves = ring_waves(lambda n: 4.3e-9, WIDTHS)
    waves["v(p1b)"], waves["v(p2b)"] = waves["v(p2b)"], waves["v(p1b)"]
    with pytest.raises(lock.MeasureError, match="out of order"):
        lock.figures(waves, WINDOW)


def test_stopped_ring_fails():
    waves = ring_waves(lambda n: 4.3e-9, WIDTHS)
    waves["v(p0b)"] = np.zeros_like(waves["time"])
    with pytest.raises(lock.MeasureError):
        lock.figures(waves, WINDOW)


@pytest.mark.parametrize("name", ["lock_missing.raw", "lock_empty.raw", "lock_garbled.raw", "lock_short.raw"])
def test_bad_rawfiles_fail(name, capsys):
    assert lock.main([str(CASES / name)]) != 0
    assert "lock:" in capsys.readouterr().err
