"""The ring's own frequency with the injection cut, and its drift over temperature."""

import os
import sys
from pathlib import Path

import numpy as np

from tsense.edges import crossings
from tsense.lock import mean_frequency
from tsense.measure import MeasureError, print_figures
from tsense.raw import RawError, load

TEMPERATURES = (-20, 27, 100)
WINDOW = (1.0e-6, 1.6e-6)


def frequency_mhz(waves, window=WINDOW):
    time = waves["time"]
    level = float(np.max(waves["v(p0b)"])) / 2
    rises = crossings(time, waves["v(p0b)"], level, "rise")
    rises = rises[(rises >= window[0]) & (rises <= window[1])]
    return mean_frequency(rises) / 1e6


def figures(frequencies):
    """frequencies maps temperature to MHz; drift is half the range over the mean, in %."""
    values = list(frequencies.values())
    result = {f"f0_{'m' + str(-t) if t < 0 else t}_mhz": f for t, f in frequencies.items()}
    result["f0_min_mhz"] = min(values)
    result["f0_max_mhz"] = max(values)
    result["drift_pct"] = 100 * (max(values) - min(values)) / (max(values) + min(values))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequencies = {t: frequency_mhz(load(folder / f"free_{t}.raw", ["v(p0b)"])) for t in TEMPERATURES}
    except (RawError, MeasureError) as error:
        print(f"freerun: {error}", file=sys.stderr)
        return 1
    print_figures(figures(frequencies))
    return 0


if __name__ == "__main__":
    sys.exit(main())
