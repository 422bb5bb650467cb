"""Ring lock figures: frequency error, lag range and the six state widths."""

import os
import sys
from pathlib import Path

import numpy as np

from tsense import power
from tsense.edges import crossings
from tsense.measure import MeasureError, print_figures
from tsense.raw import RawError, load

REF_FREQUENCY = 125e6
REF_PERIOD = 1 / REF_FREQUENCY
WINDOW = (1.45e-6, 2.45e-6)
RAWFILE = "lock.raw"
VECTORS = ("v(refin)", "v(p0b)", "v(p1b)", "v(p2b)")
SUPPLY = "i(vdd)"

# edges that follow a rising p0 in one ring cycle
STATE_ORDER = [("p1", "fall"), ("p2", "rise"), ("p0", "fall"), ("p1", "rise"), ("p2", "fall"), ("p0", "rise")]


def mean_frequency(p0_rises):
    """Mean frequency in Hz over the rising p0 edges of a window."""
    if len(p0_rises) < 3:
        raise MeasureError(f"only {len(p0_rises)} rising p0 edges in the window")
    return (len(p0_rises) - 1) / (p0_rises[-1] - p0_rises[0])


def frequency_error_ppm(p0_rises):
    return abs(mean_frequency(p0_rises) / REF_FREQUENCY - 1) * 1e6


def lags(ref_rises, p0_rises, period=REF_PERIOD):
    """Lag of the first rising p0 at or after each rising REF, wrapped into [0, period)."""
    values = []
    for ref in ref_rises:
        later = p0_rises[p0_rises >= ref]
        if later.size:
            values.append((later[0] - ref) % period)
    if not values:
        raise MeasureError("no rising p0 edge follows a rising REF edge in the window")
    return np.array(values)


def state_widths(edges):
    """Mean time from each ring edge to the next, over whole cycles starting at rising p0.

    edges maps (phase, "rise"|"fall") to arrays of edge times.
    """
    events = sorted((time, key) for key, times in edges.items() for time in times)
    starts = [index for index, (_, key) in enumerate(events) if key == ("p0", "rise")]
    cycles = []
    for start in starts:
        chunk = events[start:start + 7]
        if len(chunk) < 7:
            break
        if [key for _, key in chunk[1:]] != STATE_ORDER:
            raise MeasureError(f"ring edges out of order after {chunk[0][0]:.4e} s: {[key for _, key in chunk]}")
        cycles.append(np.diff([time for time, _ in chunk]))
    if not cycles:
        raise MeasureError("no whole ring cycle in the window")
    return np.mean(cycles, axis=0)


def width_error_ns(widths, period=REF_PERIOD):
    """Largest distance of any state width from a sixth of the REF period."""
    return float(np.max(np.abs(np.asarray(widths) - period / 6))) * 1e9


def figures(waves, window=WINDOW, level=None):
    time = waves["time"]
    if level is None:
        level = float(np.max(waves["v(refin)"])) / 2
    start, stop = window
    if time[-1] < stop:
        raise MeasureError(f"run ends at {time[-1]:.3e} s, before the window ends at {stop:.3e} s")

    def edges_of(name, edge):
        times = crossings(time, waves[name], level, edge)
        return times[(times >= start) & (times < stop)]

    ref_rises = edges_of("v(refin)", "rise")
    p0_rises = edges_of("v(p0b)", "rise")
    if len(ref_rises) < 2:
        raise MeasureError(f"only {len(ref_rises)} rising REF edges in the window")
    lag = lags(ref_rises[:-1], p0_rises)
    phases = {(f"p{k}", edge): edges_of(f"v(p{k}b)", edge) for k in range(3) for edge in ("rise", "fall")}
    widths = state_widths(phases)

    result = {
        "freq_err_ppm": frequency_error_ppm(p0_rises),
        "lag_min_ns": lag.min() * 1e9,
        "lag_max_ns": lag.max() * 1e9,
        "lag_mean_ns": lag.mean() * 1e9,
    }
    for index, width in enumerate(widths):
        result[f"width{index}_ns"] = width * 1e9
    result["width_err_ns"] = width_error_ns(widths)
    return result


def supply_uw(waves, window=WINDOW):
    """Mean power drawn from vdd over the window: the core with its REF and phase buffers."""
    time = waves["time"]
    start, stop = window
    if time[-1] < stop:
        raise MeasureError(f"run ends at {time[-1]:.3e} s, before the window ends at {stop:.3e} s")
    return power.mean_power_uw(time, waves[SUPPLY], start, stop, 100001, waves["v(vdd)"])


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else run_folder() / RAWFILE
    try:
        result = figures(load(path, VECTORS))
        result["supply_uw"] = supply_uw(load(path, (SUPPLY, "v(vdd)")))
    except (RawError, MeasureError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
