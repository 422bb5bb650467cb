"""supply bench: movement of a reported conversion's interval from 1.78 to 1.82 V at 27 C, in degrees of the trimmed slope."""

import os
import sys
from pathlib import Path

from tsense import interval, measure

LOW_V, NOMINAL_V, HIGH_V = 1.78, 1.80, 1.82
ROOM_C = 27.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    edge_k = interval.capture_edge()
    primes = interval.prime_frames()
    cold, hot = measure.TRIM_C
    runs = {
        "cold": (cold, NOMINAL_V), "hot": (hot, NOMINAL_V),
        "low": (ROOM_C, LOW_V), "high": (ROOM_C, HIGH_V),
    }
    tm = {}
    for name, (temp, vdd) in runs.items():
        result = interval.run(folder, f"supply_{name}", temp, vdd, edge_k, primes=primes)
        tm[name] = result.interval_ns
        print(f"run {name}: {temp:+.0f} C, {vdd:.2f} V, Tm {result.interval_ns:.3f} ns")
    slope = (tm["hot"] - tm["cold"]) / (hot - cold)
    if slope == 0:
        raise measure.MeasureError("no change of the interval from 0 to 90 C")
    print(f"shift_c = {abs(tm['high'] - tm['low']) / abs(slope):.6g}")
    print(f"shift_ns = {tm['high'] - tm['low']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (interval.BenchError, measure.MeasureError, OSError) as error:
        sys.exit(f"supply: {error}")
