"""power bench: mean supply power over a converting frame, and the logic's share of one single conversion.

The deck's logic is built with a short wake (build/rtl_power), so the wake's power is measured over
that short wake and scaled to the product's WAKE_CYCLES. The analog top's share of a single conversion
comes from the sensor bench, whose analog wakes for the product's full wake.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from tsense import edges, raw
from tsense.interval import FRAME_CYCLES, BenchError, prime_frames, rtl_parameter
from tsense.measure import MeasureError

RAWFILE = "power.raw"
# the whole-sensor decks with one supply source (sensor, lock)
SUPPLY = "i(vdd)"
# the power deck's two sources on the one rail
ANALOG = "i(vdda)"
LOGIC = "i(vddd)"
FRAME_MARK = "v(start_d)"
# the logic's own aen output (the deck holds the analog top on)
ENABLE = "v(aen_d)"

ROOT = Path(__file__).resolve().parent.parent
POWER_BUILD = ROOT / "build" / "rtl_power"
REF_PERIOD_S = 8e-9

# the first launch comes five cycles after the wake ends (the line reset's cycles 243 to 247)
LAUNCH_AFTER_WAKE = 5
# the wake's power is taken from the second cycle after aen rises to the last cycle of the deck's wake
WAKE_SKIP_CYCLES = 2
# a single conversion runs the wake, the priming frames and the reported frame, then drops en
REPORTED_FRAMES = 1


def mean_power_uw(time, source_current, begin, end, points, voltage):
    """Mean power drawn from a supply source between two times, in uW; voltage is a number or a wave on time."""
    grid = np.linspace(begin, end, points)
    volts = np.interp(grid, time, voltage) if np.ndim(voltage) else voltage
    # the source's current flows out of its positive node, so the load draws minus it
    current = -np.interp(grid, time, source_current)
    return float(np.trapezoid(volts * current, grid) / (end - begin) * 1e6)


def frame_window(waves, vdd, after_s=None):
    """The last two START rises, or the first START rise after after_s (in seconds) and the next."""
    starts = edges.crossings(waves["time"], waves[FRAME_MARK], vdd / 2, "rise")
    if after_s is not None:
        starts = starts[starts > after_s][:2]
    if starts.size < 2:
        raise MeasureError(f"power needs two START rises, found {starts.size}")
    return float(starts[-2]), float(starts[-1])


def frame_power_uw(waves, vdd, after_s=None, source=SUPPLY):
    """Mean of vdd times one source's current over a frame (see frame_window)."""
    begin, end = frame_window(waves, vdd, after_s)
    return mean_power_uw(waves["time"], waves[source], begin, end, 200001, vdd)


def built_wake_cycles(build=POWER_BUILD):
    """WAKE_CYCLES of the deck's logic, from its build's yosys script."""
    script = Path(build) / "synth.ys"
    found = re.findall(r"-G WAKE_CYCLES=(\d+)", script.read_text()) if script.is_file() else []
    if len(found) != 1:
        raise BenchError(f"{script}: can't read WAKE_CYCLES; run make rtl first")
    return int(found[0])


def wake_power_uw(waves, vdd, wake_cycles, source):
    """Mean power of one source while the deck's logic wakes: from WAKE_SKIP_CYCLES after aen's rise to
    the end of its wake."""
    time = waves["time"]
    rises = edges.crossings(time, waves[ENABLE], vdd / 2, "rise")
    if rises.size != 1:
        raise MeasureError(f"aen must rise once, it rose {rises.size} times")
    begin = rises[0] + WAKE_SKIP_CYCLES * REF_PERIOD_S
    end = rises[0] + wake_cycles * REF_PERIOD_S
    if end - begin < REF_PERIOD_S:
        raise MeasureError(f"a wake of {wake_cycles} cycles leaves less than a cycle to measure")
    starts = edges.crossings(time, waves[FRAME_MARK], vdd / 2, "rise")
    if starts.size and starts[0] < end:
        raise MeasureError(f"START rose at {starts[0] * 1e9:.1f} ns, inside the wake")
    return mean_power_uw(time, waves[source], begin, end, 20001, vdd)


def single_conversion_nj(wake_uw, frame_uw, wake_cycles, primes):
    """Energy of one single conversion from aen's rise to the end of the reported frame, in nJ: the
    wake and the cycles to the first launch at wake_uw, then the priming frames and the reported one
    at frame_uw. The clear after en drops (at most seven cycles) is left out."""
    wake_s = (wake_cycles + LAUNCH_AFTER_WAKE) * REF_PERIOD_S
    frames_s = (primes + REPORTED_FRAMES) * FRAME_CYCLES * REF_PERIOD_S
    return (wake_uw * wake_s + frame_uw * frames_s) * 1e3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    waves = raw.load(folder / RAWFILE, [ANALOG, LOGIC, FRAME_MARK, ENABLE])
    deck_wake = built_wake_cycles()
    product_wake = rtl_parameter("WAKE_CYCLES")
    primes = prime_frames()

    analog_uw = frame_power_uw(waves, vdd, source=ANALOG)
    logic_uw = frame_power_uw(waves, vdd, source=LOGIC)
    logic_wake_uw = wake_power_uw(waves, vdd, deck_wake, LOGIC)
    print(f"logic built with a {deck_wake}-cycle wake; the product's is {product_wake} cycles")
    print(f"analog_frame_uw = {analog_uw:.6g}")
    print(f"logic_frame_uw = {logic_uw:.6g}")
    print(f"logic_wake_uw = {logic_wake_uw:.6g}")
    print(f"logic_single_nj = {single_conversion_nj(logic_wake_uw, logic_uw, product_wake, primes):.6g}")
    print(f"total_uw = {analog_uw + logic_uw:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, MeasureError, BenchError, OSError) as error:
        sys.exit(f"power: {error}")
