"""Long temperature sweep: the model at 1 C steps at every corner, the whole sensor at 10 C steps at tt."""

import argparse
import csv
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tsense import codes, model, raw, sensor
from tsense.measure import LSB_NS, TRIM_C, MeasureError

ROOT = model.ROOT
CONFIG = "signoff/nelta_ilo.toml"
CORNERS = ("tt", "ss", "ff")
MODEL_TEMPS = range(-20, 101)
TRANSISTOR_TEMPS = range(-20, 101, 10)
MODEL_FRAMES = 3
COLUMNS = ["corner", "temp_c", "frame", "code", "tm_lsb", "trimmed_c", "error_c", "status"]


@dataclass
class Row:
    corner: str
    temp: float
    frame: int = None
    code: int = None
    tm_lsb: float = None
    trimmed: float = None
    error: float = None
    status: str = "ok"

    @property
    def ok(self):
        return self.status == "ok"

    def cells(self):
        def number(value, form):
            return "" if value is None else format(value, form)
        return [self.corner, f"{self.temp:g}", number(self.frame, "d"), number(self.code, "d"),
                number(self.tm_lsb, ".3f"), number(self.trimmed, ".3f"), number(self.error, ".3f"), self.status]


def failure(corner, temp, reason):
    return Row(corner, float(temp), status=f"failed: {reason}")


def readings_rows(corner, temp, readings):
    return [Row(corner, float(temp), reading.frame, reading.code, reading.tm_ns / LSB_NS) for reading in readings]


def trim(rows):
    """Two-point trim through the codes at 0 and 90 C, one line per corner and frame number."""
    cold, hot = TRIM_C
    for corner, frame in {(row.corner, row.frame) for row in rows if row.ok}:
        members = [row for row in rows if row.ok and row.corner == corner and row.frame == frame]
        series = {row.temp: row.code for row in members}
        if cold not in series or hot not in series:
            reason = f"untrimmed: frame {frame} has no code at {cold:g} or {hot:g} C"
        elif series[hot] == series[cold]:
            reason = "untrimmed: one code at both trim points"
        else:
            reason = None
        for row in members:
            if reason:
                row.status = reason
                continue
            slope = (series[hot] - series[cold]) / (hot - cold)
            row.trimmed = cold + (row.code - series[cold]) / slope
            row.error = row.trimmed - row.temp
    return rows


def write_csv(path, rows, comments):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("".join(f"# {line}\n" for line in comments))
        out = csv.writer(handle)
        out.writerow(COLUMNS)
        for row in sorted(rows, key=lambda row: (row.corner, row.temp, row.frame or 0)):
            out.writerow(row.cells())


# model

def model_rows(corner, params_file, program, work):
    try:
        model.read_params(params_file)
    except MeasureError as error:
        return [failure(corner, temp, error) for temp in MODEL_TEMPS]
    rows = []
    for temp in MODEL_TEMPS:
        log = Path(work) / f"model_{corner}_{temp:+d}.log"
        try:
            rows += readings_rows(corner, temp, model.model_codes(program, params_file, temp, MODEL_FRAMES, log))
        except model.BenchError as error:
            rows.append(failure(corner, temp, error))
    return rows


def model_sweep(work, params_folder):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        program = model.build_model(work)
    except model.BenchError as error:
        return [failure(corner, temp, error) for corner in CORNERS for temp in MODEL_TEMPS]
    rows = []
    for corner in CORNERS:
        rows += model_rows(corner, Path(params_folder) / f"{corner}.params", program, work)
    return rows


# whole sensor

def run_temperature(run):
    found = re.findall(r"^\.temp\s+(\S+)", (run / "run.sp").read_text(), flags=re.M)
    if not found:
        raise MeasureError(f"{run}/run.sp: no .temp line")
    return float(found[-1])


def sensor_rows(corner, top, temps):
    """One row for each conversion of every run, or one failure row for a run that gave none."""
    runs = {}
    for run in Path(top).glob(f"spec/sensor/{corner}_temp_*"):
        if (run / "run.sp").is_file():
            runs[run_temperature(run)] = run
    rows = []
    for temp in temps:
        run = runs.get(float(temp))
        if run is None:
            rows.append(failure(corner, temp, f"no run folder under {top} (signoff stopped before the run)"))
            continue
        try:
            found = sensor.measured_conversions(run, codes.supply_of(run))
        except (raw.RawError, MeasureError) as error:
            rows.append(failure(corner, temp, error))
            continue
        rows += [Row(corner, float(temp), frame, c.code, c.interval_ns / LSB_NS) for frame, c in enumerate(found, start=1)]
    return rows


def transistor_sweep(work, corner, jobs):
    top = Path(work) / f"sensor_{corner}"
    temps = ",".join(str(temp) for temp in TRANSISTOR_TEMPS)
    command = ["signoff", "sim", CONFIG, "sensor", "--corner", corner, "--at", f"temp={temps}", "-j", str(jobs), "--out", str(top)]
    log = Path(work) / f"signoff_sensor_{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        # signoff also fails for a missed row; each run's own trouble is read from its folder
        subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    return sensor_rows(corner, top, TRANSISTOR_TEMPS), " ".join(command), top


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tsense.sweep")
    parser.add_argument("--part", choices=["model", "transistor", "both"], default="both")
    parser.add_argument("--work", default="build/sweep")
    parser.add_argument("--out", default="runs")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    work, out = Path(args.work).resolve(), Path(args.out)
    called = "python -m tsense.sweep " + " ".join(argv if argv is not None else sys.argv[1:])
    failed = 0

    if args.part in ("model", "both"):
        rows = trim(model_sweep(work / "model", ROOT / "model"))
        write_csv(out / "sweep_model.csv", rows, [
            f"written by {called.strip()}", f"commit {commit()}", f"run folder {work / 'model'}",
            f"model_codes at 1 C steps, {MODEL_FRAMES} frames, with model/<corner>.params; trim through 0 and 90 C per corner and frame"])
        failed += sum(not row.ok for row in rows)
        print(f"{out / 'sweep_model.csv'}: {len(rows)} rows, {sum(not row.ok for row in rows)} not ok")

    if args.part in ("transistor", "both"):
        rows, command, top = transistor_sweep(work, "tt", args.jobs)
        rows = trim(rows)
        write_csv(out / "sweep_transistor_tt.csv", rows, [
            f"written by {called.strip()}, which ran: {command}", f"commit {commit()}", f"run folder {top}",
            "whole sensor at 10 C steps, two frames a run; trim through 0 and 90 C per frame"])
        failed += sum(not row.ok for row in rows)
        print(f"{out / 'sweep_transistor_tt.csv'}: {len(rows)} rows, {sum(not row.ok for row in rows)} not ok")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
