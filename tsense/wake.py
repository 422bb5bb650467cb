"""wake bench: the first reported code after en rises against the steady code of the fifth frame."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tsense import edges, interval, raw, sensor
from tsense.measure import LSB_NS, MeasureError

XTRTOL = sensor.XTRTOL
RAWFILE = "wake.raw"
EN = "v(en_a)"
NODES = sensor.NODES + [EN]
STEADY_FRAME = 5
READ_MARGIN_NS = 2.0


@dataclass
class Wake:
    fall_ns: float
    rise_ns: float
    held: sensor.Conversion
    first: sensor.Conversion
    steady: sensor.Conversion

    @property
    def wake_lsb(self):
        return abs(self.first.interval_ns - self.steady.interval_ns) / LSB_NS

    @property
    def wake_us(self):
        return (self.first.valid_ns - self.rise_ns) / 1e3


def en_steps(waves, vdd):
    """en's one fall and the rise after it, at the logic's pin."""
    time = waves["time"] * 1e9
    falls = edges.crossings(time, waves[EN], vdd / 2, "fall")
    rises = edges.crossings(time, waves[EN], vdd / 2, "rise")
    if waves[EN][0] < vdd / 2 or falls.size != 1 or rises.size != 1 or rises[0] < falls[0]:
        raise MeasureError(f"en must start high, fall once and rise once ({falls.size} falls, {rises.size} rises)")
    return float(falls[0]), float(rises[0])


def check_held(waves, code, begin_ns, end_ns):
    """Fail unless the code outputs hold code at every saved point from begin_ns to end_ns."""
    time = waves["time"] * 1e9
    inside = (time >= begin_ns) & (time <= end_ns)
    if not inside.any():
        raise MeasureError(f"no saved point from {begin_ns:.1f} to {end_ns:.1f} ns")
    read = sensor.codes(waves, inside)
    wrong = np.nonzero(read != code)[0]
    if wrong.size:
        first = wrong[0]
        raise MeasureError(f"code reads {read[first]} at {time[inside][first]:.1f} ns, not the {code} last reported")


def wake(waves, vdd, primes):
    if primes >= STEADY_FRAME:
        raise MeasureError(f"PRIME_FRAMES = {primes} leaves no reported frame by frame {STEADY_FRAME}")
    fall, rise = en_steps(waves, vdd)

    before = sensor.reported(waves, vdd, primes, until_ns=fall)
    off = [c.valid_ns for c in sensor.conversions(waves, vdd) if fall < c.valid_ns < rise]
    if off:
        raise MeasureError(f"valid at {off[0]:.1f} ns while en was low")
    after = sensor.reported(waves, vdd, primes, since_ns=rise, least=STEADY_FRAME - primes)
    held = before[-1]

    # code is read from the last report through en low and the priming frames after the wake
    check_held(waves, held.code, held.valid_ns + READ_MARGIN_NS, after[0].valid_ns - READ_MARGIN_NS)
    return Wake(fall, rise, held, after[0], after[STEADY_FRAME - primes - 1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    primes = interval.prime_frames()
    result = wake(raw.load(folder / RAWFILE, NODES), vdd, primes)
    print(f"en low from {result.fall_ns:.1f} to {result.rise_ns:.1f} ns, code {result.held.code} held "
          f"from the valid at {result.held.valid_ns:.1f} ns to the valid at {result.first.valid_ns:.1f} ns")
    for frame, conversion in ((primes + 1, result.first), (STEADY_FRAME, result.steady)):
        print(f"frame {frame} after en rose: code {conversion.code}, Tm {conversion.interval_ns:.3f} ns, "
              f"L {conversion.lag_ns:.3f} ns, Tm/LSB {conversion.interval_ns / LSB_NS:.3f}")
    print(f"wake_lsb = {result.wake_lsb:.6g}")
    print(f"wake_us = {result.wake_us:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, MeasureError, interval.BenchError, OSError) as error:
        sys.exit(f"wake: {error}")
