"""power bench: mean supply power over a whole conversion frame, and the energy of one single conversion."""

import os
import sys
from pathlib import Path

import numpy as np

from tsense import edges, raw
from tsense.interval import BenchError, prime_frames
from tsense.measure import MeasureError

RAWFILE = "power.raw"
SUPPLY = "i(vdd)"
FRAME_MARK = "v(start_d)"
RELEASE = "v(rst_n)"

# a single conversion runs the wake, the priming frames and the reported frame, then drops en
REPORTED_FRAMES = 1


def mean_power_uw(time, source_current, begin, end, points, voltage):
    """Mean power drawn from a supply source between two times, in uW; voltage is a number or a wave on time."""
    grid = np.linspace(begin, end, points)
    volts = np.interp(grid, time, voltage) if np.ndim(voltage) else voltage
    # the source's current flows out of its positive node, so the load draws minus it
    current = -np.interp(grid, time, source_current)
    return float(np.trapezoid(volts * current, grid) / (end - begin) * 1e6)


def frame_power_uw(waves, vdd, after_s=None):
    """Mean of vdd times the supply current between the last two START rises, or from the first START
    rise after after_s (in seconds) to the next."""
    time = waves["time"]
    starts = edges.crossings(time, waves[FRAME_MARK], vdd / 2, "rise")
    if after_s is not None:
        starts = starts[starts > after_s][:2]
    if starts.size < 2:
        raise MeasureError(f"power needs two START rises, found {starts.size}")
    return mean_power_uw(time, waves[SUPPLY], starts[-2], starts[-1], 200001, vdd)


def single_conversion_nj(waves, vdd, primes):
    """Energy from the release of rst_n with en high to the end of the first reported frame, in nJ.

    The deck runs the wake and one frame. The priming frames and the reported one draw what that
    frame draws, and the four clearing cycles after en drops are left out.
    """
    time = waves["time"]
    released = edges.crossings(time, waves[RELEASE], vdd / 2, "rise")
    starts = edges.crossings(time, waves[FRAME_MARK], vdd / 2, "rise")
    if released.size != 1:
        raise MeasureError(f"rst_n must rise once, it rose {released.size} times")
    starts = starts[starts > released[0]]
    if starts.size < 2:
        raise MeasureError(f"the energy needs two START rises after the release, found {starts.size}")
    wake_s = starts[0] - released[0]
    frame_s = starts[1] - starts[0]
    wake_nj = mean_power_uw(time, waves[SUPPLY], released[0], starts[0], 100001, vdd) * wake_s * 1e3
    frame_nj = mean_power_uw(time, waves[SUPPLY], starts[0], starts[1], 200001, vdd) * frame_s * 1e3
    return wake_nj, frame_nj, wake_nj + (primes + REPORTED_FRAMES) * frame_nj


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    waves = raw.load(folder / RAWFILE, [SUPPLY, FRAME_MARK, RELEASE])
    wake_nj, frame_nj, single_nj = single_conversion_nj(waves, vdd, prime_frames())
    print(f"wake_nj = {wake_nj:.6g}")
    print(f"frame_nj = {frame_nj:.6g}")
    print(f"single_nj = {single_nj:.6g}")
    print(f"total_uw = {frame_power_uw(waves, vdd):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, MeasureError, BenchError, OSError) as error:
        sys.exit(f"power: {error}")
