"""tdl bench: the interval of a reported conversion at five temperatures, and the linearity figures taken from it."""

import os
import sys
from pathlib import Path

from tsense import interval, measure

TEMPS = (-20.0, 0.0, 45.0, 90.0, 100.0)


def figures(results):
    temps = [result.temp for result in results]
    tm = [result.interval_ns for result in results]
    line = [result.delay_ns for result in results]
    lag = [result.lag_ns for result in results]
    captures = [value for result in results for value in result.capture_ns]
    return {
        "nl_pct": measure.nonlinearity_pct(temps, tm),
        "ratio_pct": measure.compensation_pct(temps, tm, line),
        "temp_err_c": measure.temperature_error_c(temps, tm),
        "res_c_per_lsb": measure.resolution_c_per_lsb(temps, tm),
        "line_bow_ns": measure.bow(temps, line),
        "lag_bow_ns": measure.bow(temps, lag),
        "span_ns": measure.trim_span(temps, tm),
        "capture_min_ns": min(captures),
        "capture_max_ns": max(captures),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    edge_k = interval.capture_edge()
    primes = interval.prime_frames()
    netlist = interval.signoff_file("SIGNOFF_NETLIST")
    source = interval.core_source(netlist.read_text())
    if interval.core_is_drawn() and source != "extracted":
        raise interval.BenchError("core is drawn, but the netlist holds its schematic")
    print(f"core netlist: {source}")
    print(f"priming frames: {primes}")
    results = []
    for temp in TEMPS:
        result = interval.run(folder, f"tdl_{temp:+.0f}", temp, vdd, edge_k, netlist, primes)
        first = "" if result.first_delay_ns is None else f" (first conversion {result.first_delay_ns:.3f} ns)"
        print(f"run {temp:+.0f} C: D {result.delay_ns:.3f} ns{first}, L {result.lag_ns:.3f} ns, "
              f"Tm {result.interval_ns:.3f} ns, A after REF {result.capture_ns[0]:.3f}..{result.capture_ns[1]:.3f} ns")
        results.append(result)
    measure.print_figures(figures(results))


if __name__ == "__main__":
    try:
        main()
    except (interval.BenchError, measure.MeasureError, OSError) as error:
        sys.exit(f"tdl: {error}")
