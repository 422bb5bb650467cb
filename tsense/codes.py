"""Tables of codes and linearity from signoff run folders (make typ, make corners)."""

import re
import sys
from pathlib import Path

from tsense import interval, raw, sensor, tdl
from tsense.measure import LSB_NS, MeasureError


def supply_of(run):
    """The supply a run was simulated at, from the deck or header that signoff wrote for it."""
    for name in ("run.sp", "header.spice"):
        path = run / name
        if path.is_file():
            found = re.search(r"^\.param vdd=([0-9.]+)", path.read_text(), flags=re.M)
            if not found:
                raise MeasureError(f"{path}: no supply parameter")
            return float(found.group(1))
    raise MeasureError(f"{run}: neither run.sp nor header.spice")


def split_run(name):
    """Corner and what follows it in a run folder's name: tt_temp_-20 -> (tt, -20)."""
    corner, _, rest = name.partition("_")
    return corner, rest


def sensor_rows(top, corner=None):
    runs = []
    for run in Path(top).glob("spec/sensor/*_temp_*"):
        name, rest = split_run(run.name)
        if corner is None or name == corner:
            runs.append((name, float(rest.split("_")[-1]), run))
    if not runs:
        raise MeasureError(f"{top}: no sensor runs" + (f" at {corner}" if corner else ""))
    rows = []
    for name, temp, run in sorted(runs, key=lambda item: (item[0], item[1])):
        conversions = sensor.measured_conversions(run, supply_of(run))
        rows.append((name, temp, [c.code for c in conversions], [c.interval_ns / LSB_NS for c in conversions]))
    return rows


def tdl_rows(top):
    runs = sorted(path for path in Path(top).glob("spec/tdl/*") if path.is_dir())
    if not runs:
        raise MeasureError(f"{top}: no tdl runs")
    edge_k = interval.capture_edge()
    primes = interval.prime_frames()
    rows = []
    for run in runs:
        corner, rest = split_run(run.name)
        sample = rest.split("_")[-1] if rest else "nominal"
        try:
            vdd = supply_of(run)
            results = []
            for temp in tdl.TEMPS:
                rawfile = run / f"tdl_{temp:+.0f}.raw"
                if not rawfile.is_file():
                    raise MeasureError(f"{rawfile.name}: missing (the run failed or STOP never rose)")
                results.append(interval.measure(rawfile, temp, vdd, edge_k, primes))
            rows.append((corner, sample, results, tdl.figures(results)))
        except (raw.RawError, MeasureError, interval.BenchError) as error:
            rows.append((corner, sample, None, str(error)))
    return rows


def print_sensor(rows):
    print("corner  temp  codes                 Tm/LSB")
    for corner, temp, codes, intervals in rows:
        listed = " ".join(str(code) for code in codes)
        measured = " ".join(f"{value:.2f}" for value in intervals)
        print(f"{corner:6s} {temp:+5.0f}  {listed:21s} {measured}")


def print_tdl(rows):
    temps = " ".join(f"Tm({temp:+.0f})" for temp in tdl.TEMPS)
    print(f"corner  sample   {temps}  (ns)   span_ns  nl_pct  temp_err_c  line_bow_ns  lag_bow_ns")
    for corner, sample, results, figures in rows:
        if results is None:
            print(f"{corner:6s}  {sample:7s}  no figure: {figures}")
            continue
        values = " ".join(f"{result.interval_ns:8.2f}" for result in results)
        print(f"{corner:6s}  {sample:7s}  {values}  {figures['span_ns']:8.2f}  {figures['nl_pct']:6.3f}  "
              f"{figures['temp_err_c']:10.3f}  {figures['line_bow_ns']:11.3f}  {figures['lag_bow_ns']:10.4f}")


def main(argv):
    if len(argv) == 1:
        print_sensor(sensor_rows(argv[0], corner="tt"))
        return
    if len(argv) != 2:
        raise MeasureError("usage: python -m tsense.codes SENSOR_OUT [TDL_OUT]")
    print("Whole sensor, logic in d_cosim")
    print_sensor(sensor_rows(argv[0]))
    print()
    print("Delay line plus ring, nominal and mismatch samples")
    rows = tdl_rows(argv[1])
    print_tdl(rows)
    failed = [row for row in rows if row[2] is None]
    if failed:
        raise MeasureError(f"{len(failed)} of {len(rows)} tdl runs gave no figure")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or ["build/signoff/nelta_ilo.sim.sensor"])
    except (raw.RawError, MeasureError, interval.BenchError, OSError) as error:
        sys.exit(f"codes: {error}")
