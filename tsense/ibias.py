"""ibias_error bench: temperature error of the line for IBIAS 1% high, after a trim at nominal IBIAS."""

import os
import sys
from pathlib import Path

from tsense import edges, measure
from tsense.raw import RawError, load

TEMPS = (-20, 0, 27, 45, 90, 100)
REPORTED = (-20, 27, 100)
STEP_PCT = 1.0


def label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def delays_ns(waves):
    """START at the pulse source to each STOP, both at VDD/2, in ns."""
    time_ns = waves["time"] * 1e9
    half = waves["v(start_source)"].max() / 2
    start = edges.crossings(time_ns, waves["v(start_source)"], half, "rise")
    if start.size != 1:
        raise measure.MeasureError("no single START edge")
    result = {}
    for case in ("nominal", "high"):
        stops = edges.crossings(time_ns, waves[f"v(stop_{case})"], half, "rise")
        stops = stops[stops > start[0]]
        if stops.size == 0:
            raise measure.MeasureError(f"STOP of the {case} line never rose")
        result[case] = float(stops[0] - start[0])
    return result


def figures(nominal, high, temps=TEMPS):
    """Errors in C at the reported temperatures, read through the nominal trim, and the bow change."""
    slope, offset = measure.trim_line(temps, nominal)
    if slope == 0:
        raise measure.MeasureError("no change of the nominal delay between the trim points")
    read = {temp: (value - offset) / slope for temp, value in zip(temps, high)}
    result = {f"err_{label(temp)}_c": read[temp] - temp for temp in REPORTED}
    result["ibias_err_c"] = max((read[temp] - temp for temp in temps), key=abs)
    result["bow_change_ns"] = measure.bow(temps, high) - measure.bow(temps, nominal)
    result["nl_change_pct"] = measure.nonlinearity_pct(temps, high) - measure.nonlinearity_pct(temps, nominal)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    nominal, high = [], []
    try:
        for temp in TEMPS:
            waves = load(folder / f"ibias_error_{temp}.raw", ["v(start_source)", "v(stop_nominal)", "v(stop_high)"])
            delay = delays_ns(waves)
            nominal.append(delay["nominal"])
            high.append(delay["high"])
            print(f"# {temp:+d} C: D {delay['nominal']:.3f} ns nominal, {delay['high']:.3f} ns with IBIAS {STEP_PCT:g}% high")
        result = figures(nominal, high)
    except (RawError, measure.MeasureError) as error:
        print(f"ibias: {error}", file=sys.stderr)
        return 1
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
