"""model bench: fit the real-number model from block transients, then compare its codes with the sensor's."""

import csv
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tsense import edges, interval, lock, measure, raw, sensor
from tsense.measure import LAG_CYCLES, LSB_NS, REF_PERIOD_NS, MeasureError

ROOT = interval.ROOT
FIT_C = (-20.0, 0.0, 45.0, 90.0, 100.0)
CHECK_C = (-20.0, 27.0, 100.0)
PARAMS_FILE = "model.params"
COMPARISON_FILE = "model_codes.csv"

DELAY_NAMES = [f"delay_c{power}" for power in range(4)]
FIRST_DELAY_NAMES = [f"first_delay_c{power}" for power in range(4)]
LAG_NAMES = [f"lag_c{power}" for power in range(4)]
WIDTH_NAMES = [f"width_{state}" for state in range(6)]
PARAM_NAMES = DELAY_NAMES + FIRST_DELAY_NAMES + LAG_NAMES + WIDTH_NAMES
WIDTH_SUM_TOLERANCE_NS = 1e-3

MODEL_SOURCES = ["rtl/clock_cells.sv", "rtl/tsense_ctrl.sv", "model/tsense_model.sv", "model/model_codes.sv"]
MODEL_LINE = re.compile(r"model temp=(\S+) frame=(\d+) code=(\d+) ovf=([01]) tm_ns=(\S+)")

SENSOR_DECK = ROOT / "benches" / "sensor_first.sp"
COSIM = ROOT / "rtl" / "cosim.inc"
VVP = ROOT / "build" / "rtl" / "tsense_ctrl.vvp"
SENSOR_FRAMES = 1


class BenchError(RuntimeError):
    pass


@dataclass
class Params:
    delay: list
    first_delay: list
    lag: list
    widths: list

    def values(self):
        return dict(zip(PARAM_NAMES, [*self.delay, *self.first_delay, *self.lag, *self.widths]))


@dataclass
class Reading:
    temp: float
    frame: int
    code: int
    tm_ns: float


# fit

def fit_cubic(temps, values):
    """Least-squares c0..c3 of c0 + c1 T + c2 T^2 + c3 T^3."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.size < 4 or temps.shape != values.shape:
        raise MeasureError("a cubic needs four or more points, one value each")
    if np.unique(temps).size != temps.size or not np.all(np.isfinite(values)):
        raise MeasureError("the fit points repeat a temperature or hold a value that is not a number")
    return [float(c) for c in np.polynomial.polynomial.polyfit(temps, values, 3)]


def cubic(coefficients, temp):
    return sum(c * temp ** power for power, c in enumerate(coefficients))


def normalised_widths(widths):
    """Scale the widths to sum to exactly one REF period; a sum far from it means the ring was not locked."""
    widths = np.asarray(widths, dtype=float)
    if widths.size != 6 or np.any(widths <= 0):
        raise MeasureError(f"six positive state widths are needed, not {widths.tolist()}")
    total = float(widths.sum())
    if abs(total - REF_PERIOD_NS) > 0.05:
        raise MeasureError(f"state widths sum to {total:.4f} ns, not {REF_PERIOD_NS:g} ns, so the ring is not locked")
    return [float(w) for w in widths * REF_PERIOD_NS / total]


def linearity(results):
    """Nonlinearity (% of span) and temperature error (C) of the later and of the first conversions,
    and the largest distance between their delays (ns), from the primed block runs."""
    temps = [r.temp for r in results]
    later = [r.delay_ns - r.lag_ns for r in results]
    first = [r.first_delay_ns - r.lag_ns for r in results]
    return {
        "later_nl_pct": measure.nonlinearity_pct(temps, later),
        "later_temp_err_c": measure.temperature_error_c(temps, later),
        "first_nl_pct": measure.nonlinearity_pct(temps, first),
        "first_temp_err_c": measure.temperature_error_c(temps, first),
        "first_offset_ns": max((r.delay_ns - r.first_delay_ns for r in results), key=abs),
    }


def fit(temps, delays, first_delays, lags, widths):
    """Parameters from D of a later and of the first conversion, L at each temperature, and the
    state widths of each run (ns)."""
    mean = np.mean(np.asarray(widths, dtype=float), axis=0)
    return Params(fit_cubic(temps, delays), fit_cubic(temps, first_delays), fit_cubic(temps, lags),
                  normalised_widths(mean))


# parameter file

def write_params(path, params, comments):
    lines = [f"# {line}" for line in comments]
    lines += [f"{name} {value:.12g}" for name, value in params.values().items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: parameter file is missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: not a 'name value' line: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {words[1]!r} is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: {words[0]} is not finite")
        found.append((words[0], value))
    names = [name for name, _ in found]
    if names != PARAM_NAMES:
        raise MeasureError(f"{path}: names {names} are not {PARAM_NAMES} in that order")
    values = [value for _, value in found]
    params = Params(values[0:4], values[4:8], values[8:12], values[12:18])
    if abs(sum(params.widths) - REF_PERIOD_NS) > WIDTH_SUM_TOLERANCE_NS:
        raise MeasureError(f"{path}: widths sum to {sum(params.widths):.6f} ns, not {REF_PERIOD_NS:g} ns")
    return params


# block transients

def ring_widths(waves, stop_ns, vdd):
    """Mean state widths (ns) over the LAG_CYCLES whole ring cycles before STOP, the lag's own window."""
    time_ns = waves["time"] * 1e9
    rises = edges.crossings(time_ns, waves["v(p0_s)"], vdd / 2, "rise")
    rises = rises[rises < stop_ns]
    if rises.size < LAG_CYCLES + 1:
        raise MeasureError(f"fewer than {LAG_CYCLES} ring cycles before STOP")
    start, end = rises[-LAG_CYCLES - 1], rises[-1]
    found = {}
    for wire, edge in interval.RING_EDGES:
        times = edges.crossings(time_ns, waves[f"v({wire})"], vdd / 2, edge)
        found[(wire.removesuffix("_s"), edge)] = times[(times >= start) & (times <= end)]
    return list(lock.state_widths(found))


def run_folder(folder, name):
    path = Path(folder) / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def block_run(folder, temp, vdd, netlist, edge_k, primes):
    name = f"tdl_{temp:+.0f}"
    rawfile = interval.simulate(run_folder(folder, name), name, temp, vdd, netlist, primes)
    result = interval.measure(rawfile, temp, vdd, edge_k, primes)
    waves = raw.load(rawfile, interval.SAVED)
    try:
        widths = ring_widths(waves, result.stop_ns, vdd)
    except MeasureError as error:
        raise BenchError(f"{rawfile}: {error}") from error
    return result, widths


def report_block_runs(results):
    for result, widths in results:
        print(f"block run {result.temp:+.0f} C: D {result.delay_ns:.3f} ns (first conversion {result.first_delay_ns:.3f} ns), "
              f"L {result.lag_ns:.3f} ns, widths {' '.join(f'{w:.3f}' for w in widths)} ns")


# model codes

def build_model(folder):
    missing = [name for name in MODEL_SOURCES if not (ROOT / name).is_file()]
    if missing:
        raise BenchError(f"model sources missing: {', '.join(missing)}")
    program = Path(folder) / "model_codes.vvp"
    command = ["iverilog", "-g2012", "-s", "model_codes", "-o", str(program), *(str(ROOT / name) for name in MODEL_SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the model (exit {done.returncode}): {done.stderr.strip()[:400]}")
    return program


def parse_model_output(text):
    """Readings of one model run; the run must end with 'model done' and report no overflow."""
    readings = []
    for line in text.splitlines():
        found = MODEL_LINE.fullmatch(line.strip())
        if found:
            if found.group(4) == "1":
                raise MeasureError(f"model overflowed: {line.strip()}")
            readings.append(Reading(float(found.group(1)), int(found.group(2)), int(found.group(3)), float(found.group(5))))
    if not re.search(r"^model done\s*$", text, flags=re.M):
        raise MeasureError("the model run never printed 'model done'")
    if not readings:
        raise MeasureError("the model run gave no code")
    return readings


def model_codes(program, params_file, temp, frames, log):
    command = ["vvp", "-n", str(program), f"+params={params_file}", f"+temp={temp:g}", f"+frames={frames}"]
    done = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{log}: the model run failed (exit {done.returncode})")
    try:
        return parse_model_output(done.stdout)
    except MeasureError as error:
        raise BenchError(f"{log}: {error}") from error


# whole sensor on transistors

def replace_once(text, old, new, source):
    if text.count(old) != 1:
        raise BenchError(f"{source}: expected '{old.strip()}' exactly once")
    return text.replace(old, new)


def sensor_deck(folder, name, temp, vdd, header, netlist):
    """The sensor deck with signoff's header and netlist in place of its own cells, at one temperature."""
    folder = Path(folder)
    if not VVP.is_file():
        raise BenchError(f"{VVP}: missing (make rtl)")

    # ngspice lowers the case of a sim_args path, so d_cosim reads the logic through a link here
    link = folder / "cosim_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    cosim = replace_once(COSIM.read_text(), "$ROOT/build/rtl/tsense_ctrl.vvp", f"./{link.name}", COSIM)

    text = SENSOR_DECK.read_text()
    body = text.split("\n", 1)[1]
    body = replace_once(body, ".include $ROOT/rtl/cosim.inc\n", cosim, SENSOR_DECK)
    body = body.replace("$ROOT", str(ROOT))
    body = replace_once(body, f"write {sensor.RAWFILE} ", f"write {name}.raw ", SENSOR_DECK)

    title = f"* nelta-ilo model bench: whole sensor at {temp:g} C, {vdd:g} V, logic in d_cosim\n"
    lines = [f".include {header}", f".include {netlist}", f".temp {temp:g}"]
    deck = folder / f"{name}.sp"
    deck.write_text(title + "\n".join(lines) + "\n" + body)
    return deck


def sensor_run(folder, temp, vdd, header, netlist):
    name = f"sensor_{temp:+.0f}"
    folder = run_folder(folder, name)
    interval.run_deck(sensor_deck(folder, name, temp, vdd, header, netlist))
    rawfile = folder / f"{name}.raw"
    try:
        found = sensor.reported(raw.load(rawfile, sensor.NODES), vdd, interval.prime_frames())
    except (raw.RawError, MeasureError) as error:
        raise BenchError(f"{rawfile}: {error}") from error
    if len(found) != SENSOR_FRAMES:
        raise BenchError(f"{rawfile}: {len(found)} of {SENSOR_FRAMES} conversions came out")
    return [Reading(temp, frame, c.code, c.interval_ns) for frame, c in enumerate(found, start=1)]


# comparison

def pair(transistor, model):
    """(transistor, model) pairs of the same frame.

    The k-th valid strobe of the transistor run meets the model's frame k, both counted from 1 at the
    first reported conversion after reset, the one that follows the priming frames.
    """
    by_frame = {reading.frame: reading for reading in model}
    pairs = []
    for reading in transistor:
        if reading.frame not in by_frame:
            raise MeasureError(f"no model code for frame {reading.frame} at {reading.temp:g} C")
        pairs.append((reading, by_frame[reading.frame]))
    if not pairs:
        raise MeasureError("no conversion to compare")
    return pairs


def code_error_lsb(pairs):
    if not pairs:
        raise MeasureError("no conversion to compare")
    return max(abs(model.code - transistor.code) for transistor, model in pairs)


def interval_error_lsb(pairs):
    """Largest distance of the model's Tm from the transistors' Tm of the same frame, before quantisation."""
    if not pairs:
        raise MeasureError("no conversion to compare")
    return max(abs(model.tm_ns - transistor.tm_ns) for transistor, model in pairs) / LSB_NS


def table_lines(pairs):
    lines = [f"{'temp C':>7} {'frame':>5} {'transistor':>10} {'model':>6} {'diff':>5} {'Tm/LSB transistor':>18} {'Tm/LSB model':>12}"]
    for transistor, model in pairs:
        lines.append(f"{transistor.temp:7.1f} {transistor.frame:5d} {transistor.code:10d} {model.code:6d} "
                     f"{model.code - transistor.code:+5d} {transistor.tm_ns / LSB_NS:18.3f} {model.tm_ns / LSB_NS:12.3f}")
    return lines


def write_comparison(path, pairs):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["temp_c", "frame", "transistor_code", "model_code", "difference", "transistor_tm_lsb", "model_tm_lsb"])
        for transistor, model in pairs:
            out.writerow([f"{transistor.temp:g}", transistor.frame, transistor.code, model.code, model.code - transistor.code,
                          f"{transistor.tm_ns / LSB_NS:.4f}", f"{model.tm_ns / LSB_NS:.4f}"])


def read_comparison(path):
    pairs = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            temp, frame = float(row["temp_c"]), int(row["frame"])
            pairs.append((Reading(temp, frame, int(row["transistor_code"]), float(row["transistor_tm_lsb"]) * LSB_NS),
                          Reading(temp, frame, int(row["model_code"]), float(row["model_tm_lsb"]) * LSB_NS)))
    return pairs


# bench

def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    header = interval.signoff_file("SIGNOFF_HEADER")
    netlist = interval.signoff_file("SIGNOFF_NETLIST")
    if interval.core_is_drawn() and interval.core_source(netlist.read_text()) != "extracted":
        raise BenchError("core is drawn, but the netlist holds its schematic")

    # the model is built first, so a missing source costs no simulation
    program = build_model(folder)

    # One run at a time: the model's rows start with the sign-off run, when every core is taken.
    # The primed block runs give the line plus ring's first conversion and the reported one.
    edge_k = interval.capture_edge()
    primes = max(interval.prime_frames(), 1)
    results = [block_run(folder, temp, vdd, netlist, edge_k, primes) for temp in FIT_C]
    runs = [sensor_run(folder, temp, vdd, header, netlist) for temp in CHECK_C]
    report_block_runs(results)

    # fit
    params = fit([r.temp for r, _ in results], [r.delay_ns for r, _ in results],
                 [r.first_delay_ns for r, _ in results], [r.lag_ns for r, _ in results], [w for _, w in results])
    for label, coefficients, key in (("D", params.delay, "delay_ns"), ("first D", params.first_delay, "first_delay_ns"),
                                     ("L", params.lag, "lag_ns")):
        residual = max(abs(cubic(coefficients, r.temp) - getattr(r, key)) for r, _ in results)
        print(f"fit of {label}: largest residual {residual * 1000:.1f} ps")
    params_file = folder / PARAMS_FILE
    write_params(params_file, params, [
        "written by .venv/bin/python -m tsense.model (signoff bench model)",
        f"corner {corner}, {vdd:g} V",
        f"run folder {shown(folder)}",
    ])
    read_params(params_file)

    # codes at the check temperatures
    pairs = []
    for temp, transistor in zip(CHECK_C, runs):
        model = model_codes(program, params_file, temp, len(transistor), folder / f"model_{temp:+.0f}.log")
        pairs += pair(transistor, model)
    write_comparison(folder / COMPARISON_FILE, pairs)

    print(f"corner {corner}, {vdd:g} V")
    print("\n".join(table_lines(pairs)))
    for name, value in params.values().items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the runs: {used.ru_utime + used.ru_stime:.0f} s")
    measure.print_figures(linearity([r for r, _ in results]))
    print(f"tm_err_lsb = {interval_error_lsb(pairs):.6g}")
    print(f"code_err_lsb = {code_error_lsb(pairs):.6g}")


def table(top):
    """Print every corner's comparison from a signoff output folder (make model)."""
    runs = sorted(Path(top).glob(f"spec/model/*/{COMPARISON_FILE}"))
    if not runs:
        raise MeasureError(f"{top}: no model bench runs")
    for path in runs:
        pairs = read_comparison(path)
        print(f"corner {path.parent.name}: code_err_lsb {code_error_lsb(pairs)}, tm_err_lsb {interval_error_lsb(pairs):.3f}")
        print("\n".join(table_lines(pairs)))


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def copy_params(top, destination, corners=("tt", "ss", "ff")):
    """Copy every corner's fitted file to destination/<corner>.params, under a line naming its run (make model)."""
    for corner in corners:
        source = Path(top) / "spec" / "model" / corner / PARAMS_FILE
        read_params(source)
        target = Path(destination) / f"{corner}.params"
        target.write_text(f"# generated by make model from {shown(source)}\n" + source.read_text())
        print(f"{target}: from {shown(source)}")


def main(argv):
    if argv[:1] == ["table"] and len(argv) == 2:
        table(argv[1])
    elif argv[:1] == ["params"] and len(argv) == 3:
        copy_params(argv[1], argv[2])
    elif not argv:
        bench()
    else:
        sys.exit("usage: python -m tsense.model [table FOLDER | params FOLDER DESTINATION]")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, interval.BenchError, MeasureError, raw.RawError, OSError) as error:
        sys.exit(f"model: {error}")
