"""Primed line-plus-ring runs at the coarse priming step against fine steps throughout, at five temperatures."""

import os
import sys
from pathlib import Path

from tsense import interval, measure
from tsense.measure import LSB_NS
from tsense.tdl import TEMPS

LIMIT_LSB = 0.3
STEPS = {"fine": interval.FINE_STEP, "bench": interval.BENCH_STEP}


def run(folder, name, temp, vdd, edge_k, primes, step):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    return interval.run(folder, name, temp, vdd, edge_k, primes=primes, step=step)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    edge_k = interval.capture_edge()
    primes = interval.prime_frames()
    if primes == 0:
        raise interval.BenchError("PRIME_FRAMES is 0, so there is no priming step to check")
    results = {(kind, temp): run(folder, f"{kind}_{temp:+.0f}", temp, vdd, edge_k, primes, step)
               for temp in TEMPS for kind, step in STEPS.items()}
    worst = 0.0
    for temp in TEMPS:
        fine, bench = results["fine", temp], results["bench", temp]
        difference = (bench.interval_ns - fine.interval_ns) / LSB_NS
        worst = max(worst, abs(difference))
        print(f"{temp:+.0f} C: Tm {fine.interval_ns:.4f} ns fine, {bench.interval_ns:.4f} ns at the bench's step, "
              f"{difference:+.3f} LSB; first conversion {fine.first_delay_ns:.3f} / {bench.first_delay_ns:.3f} ns")
    fine_tm, bench_tm = ([results[kind, temp].interval_ns for temp in TEMPS] for kind in STEPS)
    print(f"nl_pct fine {measure.nonlinearity_pct(TEMPS, fine_tm):.4f}, at the bench's step "
          f"{measure.nonlinearity_pct(TEMPS, bench_tm):.4f}")
    print(f"step_err_lsb = {worst:.6g}")
    if worst > LIMIT_LSB:
        print(f"the coarse priming step moves Tm by more than {LIMIT_LSB} LSB")


if __name__ == "__main__":
    try:
        main()
    except (interval.BenchError, measure.MeasureError, OSError) as error:
        sys.exit(f"primecheck: {error}")
