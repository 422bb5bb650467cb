"""sensor bench: codes of the whole sensor against the interval measured in the same run."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tsense import edges, power, raw
from tsense.measure import LAG_CYCLES, LOCK_SPREAD_NS, LSB_NS, MeasureError, code_error_lsb

RAWFILE = "sensor.raw"
CODE_BITS = 11
FLAG_LEVEL = 0.5   # code, valid and ovf come back from the logic as 0 or 1 V
NODES = ["v(refin)", "v(start_d)", "v(stop_s)", "v(p0_s)", "v(valid)", "v(ovf)"] + [
    f"v(code_{bit})" for bit in range(CODE_BITS)
]


@dataclass
class Conversion:
    launch_ns: float
    stop_ns: float
    lag_ns: float
    code: int
    valid_ns: float

    @property
    def interval_ns(self):
        return self.stop_ns - self.launch_ns - self.lag_ns


def conversions(waves, vdd):
    """Pair each valid strobe with the launch and STOP of the frame it reports."""
    time = waves["time"] * 1e9
    half = vdd / 2

    def cross(node, edge="rise"):
        return edges.crossings(time, waves[f"v({node})"], half, edge)

    ref = cross("refin")
    starts = cross("start_d")
    stops = cross("stop_s")
    p0 = cross("p0_s")
    valids = edges.crossings(time, waves["v(valid)"], FLAG_LEVEL, "rise")
    if valids.size == 0:
        raise MeasureError("no valid strobe")

    found = []
    for valid in valids:
        launched = starts[starts < valid]
        if launched.size == 0:
            raise MeasureError(f"valid at {valid:.1f} ns has no START before it")
        start = launched[-1]
        launch = ref[ref < start]
        stop = stops[(stops > start) & (stops < valid)]
        if launch.size == 0 or stop.size == 0:
            raise MeasureError(f"valid at {valid:.1f} ns has no REF launch or STOP")
        try:
            lag = edges.mean_lag(ref, p0, stop[0], LAG_CYCLES, LOCK_SPREAD_NS)
        except edges.LagError as error:
            raise MeasureError(f"STOP at {stop[0]:.1f} ns: {error}") from error

        # read the outputs a quarter cycle after the strobe
        at = np.searchsorted(time, valid + 2.0)
        if at >= time.size:
            raise MeasureError(f"run ends right after the valid at {valid:.1f} ns")
        if waves["v(ovf)"][at] > FLAG_LEVEL:
            raise MeasureError(f"conversion reported at {valid:.1f} ns overflowed")
        bits = [int(waves[f"v(code_{bit})"][at] > FLAG_LEVEL) for bit in range(CODE_BITS)]
        code = sum(bit << index for index, bit in enumerate(bits))
        found.append(Conversion(launch[-1], stop[0], lag, code, valid))
    return found


def rate_ksps(conversions):
    strobes = np.array([conversion.valid_ns for conversion in conversions])
    if strobes.size < 2:
        raise MeasureError("the rate needs two valid strobes")
    return 1e6 / float(np.mean(np.diff(strobes)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    waves = raw.load(folder / RAWFILE, NODES)
    found = conversions(waves, vdd)
    supply = raw.load(folder / RAWFILE, [power.SUPPLY, power.FRAME_MARK])
    for number, conversion in enumerate(found):
        print(f"conversion {number}: code {conversion.code}, Tm {conversion.interval_ns:.3f} ns, "
              f"L {conversion.lag_ns:.3f} ns, Tm/LSB {conversion.interval_ns / LSB_NS:.3f}")
    print(f"code_err_lsb = {code_error_lsb([c.code for c in found], [c.interval_ns for c in found]):.6g}")
    print(f"rate_ksps = {rate_ksps(found):.6g}")

    # the logic runs in d_cosim and draws nothing from vdd, so this is the analog part of the power
    print(f"analog_uw = {power.frame_power_uw(supply, vdd):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, MeasureError, OSError) as error:
        sys.exit(f"sensor: {error}")
