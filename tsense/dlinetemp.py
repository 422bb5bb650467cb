"""Delay of the line alone against temperature, and its change from 0 to 90 C."""

import os
import sys
from pathlib import Path

from tsense.edges import crossings
from tsense.lagtemp import label
from tsense.measure import MeasureError, print_figures
from tsense.raw import RawError, load

TEMPERATURES = (-20, 0, 27, 45, 90, 100)
TRIM = (0, 90)
VECTORS = ("v(start_source)", "v(stop)")


def delay_ns(waves, vdd):
    """First START rise to the first STOP rise after it, both through vdd / 2."""
    time = waves["time"]
    starts = crossings(time, waves["v(start_source)"], vdd / 2)
    if starts.size == 0:
        raise MeasureError("START never rises")
    stops = crossings(time, waves["v(stop)"], vdd / 2)
    stops = stops[stops > starts[0]]
    if stops.size == 0:
        raise MeasureError(f"STOP never rises after START at {starts[0] * 1e9:.1f} ns")
    return float(stops[0] - starts[0]) * 1e9


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    delay = {}
    for temperature in TEMPERATURES:
        path = folder / f"dline_temp_{temperature}.raw"
        try:
            delay[temperature] = delay_ns(load(path, VECTORS), vdd)
        except RawError as error:
            print(f"dlinetemp: {error}", file=sys.stderr)
            return 1
        except MeasureError as error:
            print(f"dlinetemp: {path}: {error}", file=sys.stderr)
            return 1
    result = {f"d_{label(temperature)}_ns": value for temperature, value in delay.items()}
    result["span_ns"] = delay[TRIM[0]] - delay[TRIM[1]]
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
