"""Bias start-up settling, and vbn against the supply (argument "supply")."""

import os
import sys
from pathlib import Path

import numpy as np

from tsense.measure import MeasureError, print_figures
from tsense.raw import RawError, load

RAMP_END = 1.1e-6
FINAL_SPAN = 0.4e-6
BAND = 0.02
SMOOTHING = 8e-9
NODES = ("vbn{}", "xcore{}.vinjn", "xcore{}.vinjp", "xcore{}.voscn", "xcore{}.voscp")
CASES = ("a", "b")

SUPPLY_WINDOWS = {1.78: (2.0e-6, 3.0e-6), 1.82: (5.0e-6, 6.0e-6)}


def smoothed(time, wave, span=SMOOTHING, step=0.5e-9):
    """Moving average over one REF period, so ring ripple does not count as unsettled."""
    grid = np.arange(time[0], time[-1], step)
    if grid.size < 2 * int(span / step):
        raise MeasureError("run is shorter than the smoothing span")
    resampled = np.interp(grid, time, wave)
    width = int(round(span / step))
    average = np.convolve(resampled, np.ones(width) / width, mode="valid")
    return grid[width - 1:], average


def settle_time(time, wave, ramp_end=RAMP_END, final_span=FINAL_SPAN, band=BAND):
    """Time after ramp_end at which wave last leaves band (relative) around its final value."""
    if time[-1] - final_span <= ramp_end:
        raise MeasureError("run ends before the final-value window")
    grid, average = smoothed(time, wave)
    final = average[grid >= grid[-1] - final_span].mean()
    if abs(final) < 1e-3:
        raise MeasureError(f"final value {final:.3g} V is too small to judge a 2% band")
    outside = np.nonzero((grid >= ramp_end) & (np.abs(average - final) > band * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if grid[last] >= grid[-1] - final_span:
        raise MeasureError(f"still moving at {grid[last]:.3e} s, inside the final-value window")
    return grid[last + 1] - ramp_end


def settle_figures(waves, case):
    times = {node.format(case): settle_time(waves["time"], waves[f"v({node.format(case)})"]) for node in NODES}
    return max(times.values()), times


def supply_change_pct(waves):
    means = {}
    for supply, (start, stop) in SUPPLY_WINDOWS.items():
        inside = (waves["time"] >= start) & (waves["time"] <= stop)
        if inside.sum() < 10:
            raise MeasureError(f"fewer than 10 points between {start:.2e} and {stop:.2e} s")
        if np.max(np.abs(waves["v(vdd)"][inside] - supply)) > 1e-3:
            raise MeasureError(f"supply is not {supply} V between {start:.2e} and {stop:.2e} s")
        means[supply] = waves["v(vbn)"][inside].mean()
    if means[1.78] <= 0:
        raise MeasureError("vbn is not positive at 1.78 V")
    return abs(means[1.82] / means[1.78] - 1) * 100


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    supply = bool(argv) and argv[0] == "supply"
    if supply:
        argv = argv[1:]
    path = Path(argv[0]) if argv else run_folder() / ("bias_supply.raw" if supply else "startup.raw")
    try:
        if supply:
            print_figures({"vbn_change_pct": supply_change_pct(load(path, ["v(vbn)", "v(vdd)"]))})
            return 0
        waves = load(path, [f"v({node.format(case)})" for case in CASES for node in NODES])
        results = [settle_figures(waves, case) for case in CASES]
    except (RawError, MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for case, (worst, times) in zip(CASES, results):
        slowest = max(times, key=times.get)
        print(f"# IBIAS {'early' if case == 'a' else 'late'}: slowest node {slowest}")
        print_figures({"settle_us": worst * 1e6})
    return 0


if __name__ == "__main__":
    sys.exit(main())
