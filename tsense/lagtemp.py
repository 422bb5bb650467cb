"""Lag against temperature and its bow about the 0/90 C line."""

import os
import sys
from pathlib import Path

from tsense.lock import MeasureError, figures
from tsense.measure import print_figures
from tsense.raw import RawError, load

TEMPERATURES = (-20, 0, 45, 90, 100)
TRIM = (0, 90)
WINDOW = (1.5e-6, 2.05e-6)
VECTORS = ("v(refin)", "v(p0b)", "v(p1b)", "v(p2b)")


def bow(lag):
    """Deviation of lag (dict temperature -> ns) from the straight line through the trim points."""
    low, high = TRIM
    slope = (lag[high] - lag[low]) / (high - low)
    return {temperature: lag[temperature] - (lag[low] + slope * (temperature - low)) for temperature in lag if temperature not in TRIM}


def label(temperature):
    return f"m{-temperature}" if temperature < 0 else str(temperature)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    lag = {}
    try:
        for temperature in TEMPERATURES:
            result = figures(load(folder / f"lag_{temperature}.raw", VECTORS), WINDOW)
            if result["freq_err_ppm"] > 100:
                raise MeasureError(f"ring is not locked at {temperature} C ({result['freq_err_ppm']:.4g} ppm)")
            lag[temperature] = result["lag_mean_ns"]
    except (RawError, MeasureError) as error:
        print(f"lagtemp: {error}", file=sys.stderr)
        return 1
    result = {f"lag_{label(temperature)}_ns": value for temperature, value in lag.items()}
    result |= {f"lag_bow_{label(temperature)}_ns": value for temperature, value in bow(lag).items()}
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
