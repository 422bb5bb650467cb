from pathlib import Path

import numpy as np
import pytest

from tsense import lock, noise
from tsense.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_figures_from_a_run():
    values = noise.read_results((CASES / "noise_tt.txt").read_text())
    found = noise.figures(values)
    assert found["vbn_noise_uv"] == pytest.approx(29.47)
    assert found["vbn_pct_per_mv"] == pytest.approx(0.3243, rel=1e-3)
    assert found["branch_noise_ppm"] == pytest.approx(360.27, rel=1e-3)
    # four slow edges halve one branch's share, and vbn adds in power
    assert found["delay_ppm_line"] == pytest.approx(found["branch_noise_ppm"] / 2)
    assert found["delay_ppm"] == pytest.approx(np.hypot(found["delay_ppm_vbn"], found["delay_ppm_line"]))


def test_missing_value_fails():
    text = "\n".join(line for line in (CASES / "noise_tt.txt").read_text().splitlines()
                     if not line.startswith("vbn_noise_v"))
    with pytest.raises(MeasureError, match="vbn_noise_v"):
        noise.read_results(text)


def test_empty_value_fails():
    # ngspice echoes an empty value when a vector is missing
    text = (CASES / "noise_tt.txt").read_text().replace("vbn_noise_v 2.947E-05", "vbn_noise_v ")
    with pytest.raises(MeasureError):
        noise.read_results(text)


def test_dead_branch_fails():
    values = noise.read_results((CASES / "noise_tt.txt").read_text())
    values["branch_a"] = 0.0
    with pytest.raises(MeasureError, match="no current"):
        noise.figures(values)


def test_lock_supply_power():
    time = np.linspace(0, 3e-6, 3001)
    waves = {"time": time, "v(vdd)": np.full_like(time, 1.8), "i(vdd)": np.full_like(time, -100e-6)}
    assert lock.supply_uw(waves) == pytest.approx(180.0)


def test_lock_supply_power_needs_the_window():
    time = np.linspace(0, 2e-6, 2001)
    waves = {"time": time, "v(vdd)": np.full_like(time, 1.8), "i(vdd)": np.full_like(time, -100e-6)}
    with pytest.raises(MeasureError, match="before the window ends"):
        lock.supply_uw(waves)
