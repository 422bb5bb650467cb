"""standby benches: the whole IP's power held off, and the analog top's current and IBIAS pin (argument "analog")."""

import os
import sys
from pathlib import Path

import numpy as np

from tsense.measure import MeasureError, print_figures
from tsense.power import mean_power_uw
from tsense.raw import RawError, load

RAWFILE = "standby.raw"
ANALOG = "i(vdda)"
LOGIC = "i(vddd)"
ENABLE = "v(aen)"
CLOCK = "v(ref_clk)"

# windows of the whole-IP deck, in seconds; REF starts at 500 ns, and the running window is 22 periods
REF_STOPPED = (200e-9, 500e-9)
REF_RUNNING = (520e-9, 696e-9)

ANALOG_RAWFILE = "standby_analog.raw"
SUPPLY = "i(vdd)"
PIN = "v(ibias)"

# windows of the analog deck: the IBIAS source is on to 300 ns
SOURCE_ON = (20e-9, 300e-9)
SOURCE_OFF = (500e-9, 700e-9)

POINTS = 40001
TIME_SLACK = 0.1e-9


def check_length(waves, end):
    if waves["time"][-1] < end - TIME_SLACK:
        raise MeasureError(f"run ends at {waves['time'][-1]:.3e} s, before its last window closes at {end:.3e} s")


def check_off(waves, vdd):
    """aen must stay low after the reset, as the logic holds it with en low."""
    after_reset = waves["time"] > 30e-9
    if waves[ENABLE][after_reset].max() > vdd / 2:
        raise MeasureError("aen rose while en was low")


def mean_current_na(waves, source, begin, end):
    grid = np.linspace(begin, end, POINTS)
    current = -np.interp(grid, waves["time"], waves[source])
    return float(np.trapezoid(current, grid) / (end - begin) * 1e9)


def ip_power_uw(waves, window, vdd):
    return sum(mean_power_uw(waves["time"], waves[source], *window, POINTS, vdd) for source in (ANALOG, LOGIC))


def figures(waves, vdd):
    check_length(waves, REF_RUNNING[1])
    check_off(waves, vdd)
    return {
        "ref_stopped_uw": ip_power_uw(waves, REF_STOPPED, vdd),
        "ref_running_uw": ip_power_uw(waves, REF_RUNNING, vdd),
        "ref_clk_max_v": float(waves[CLOCK][waves["time"] >= REF_RUNNING[0]].max()),
    }


def analog_figures(waves, vdd):
    check_length(waves, SOURCE_OFF[1])
    check_off(waves, vdd)
    inside = (waves["time"] >= SOURCE_ON[0]) & (waves["time"] <= SOURCE_ON[1])
    return {
        "analog_na": mean_current_na(waves, SUPPLY, *SOURCE_OFF),
        "pin_v": float(waves[PIN][inside].max()),
    }


def main(analog):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if analog:
        print_figures(analog_figures(load(folder / ANALOG_RAWFILE, [SUPPLY, PIN, ENABLE]), vdd))
    else:
        print_figures(figures(load(folder / RAWFILE, [ANALOG, LOGIC, ENABLE, CLOCK]), vdd))


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments not in ([], ["analog"]):
        sys.exit("usage: python -m tsense.standby [analog]")
    try:
        main(analog=bool(arguments))
    except (RawError, MeasureError, OSError) as error:
        sys.exit(f"standby: {error}")
