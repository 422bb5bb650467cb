"""power bench: mean supply power over a whole conversion frame."""

import os
import sys
from pathlib import Path

import numpy as np

from tsense import edges, raw
from tsense.measure import MeasureError

RAWFILE = "power.raw"
SUPPLY = "i(vdd)"
FRAME_MARK = "v(start_d)"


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    waves = raw.load(folder / RAWFILE, [SUPPLY, FRAME_MARK])
    print(f"total_uw = {frame_power_uw(waves, vdd):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, MeasureError, OSError) as error:
        sys.exit(f"power: {error}")
