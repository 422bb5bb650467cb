"""sensor bench: codes of the whole sensor against the interval measured in the same run, and the first
reported code after a wake from the off state against the steady one."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tsense import edges, interval, power, raw
from tsense.measure import LAG_CYCLES, LOCK_SPREAD_NS, LSB_NS, REF_PERIOD_NS, MeasureError, code_error_lsb

RAWFILE = "sensor.raw"
CODE_BITS = 11
FLAG_LEVEL = 0.5   # code, valid and ovf come back from the logic as 0 or 1 V
NODES = ["v(refin)", "v(start_d)", "v(stop_s)", "v(p0_s)", "v(valid)", "v(ovf)"] + [
    f"v(code_{bit})" for bit in range(CODE_BITS)
]
EN = "v(en_a)"
VBN = "v(xtop.vbn)"

# The frames after en rises are counted from 1, and the fifth stands for the steady code.
STEADY_FRAME = 5
DISCHARGED_MV = 10.0
READ_MARGIN_NS = 2.0

# trtol of the whole-sensor decks, the line-plus-ring benches' own instead of XSPICE's 1
XTRTOL = "7"

# frame timing of the logic, for the decks' stop times
FRAME_NS = 248 * REF_PERIOD_NS
VALID_AFTER_LAUNCH_NS = 243 * REF_PERIOD_NS
RELEASE_CYCLES = 7
READ_AFTER_VALID_NS = 8.0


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


def rises(waves, node, level):
    return edges.crossings(waves["time"] * 1e9, waves[f"v({node})"], level, "rise")


def codes(waves, at):
    """The code outputs as numbers, at the saved points that at (an index or a mask) picks."""
    return sum((waves[f"v(code_{bit})"][at] > FLAG_LEVEL).astype(int) << bit for bit in range(CODE_BITS))


def conversions(waves, vdd):
    """Pair each valid strobe with the launch and STOP of the frame it reports."""
    half = vdd / 2
    ref = rises(waves, "refin", half)
    starts = rises(waves, "start_d", half)
    stops = rises(waves, "stop_s", half)
    p0 = rises(waves, "p0_s", half)
    valids = rises(waves, "valid", FLAG_LEVEL)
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
        at = np.searchsorted(waves["time"] * 1e9, valid + 2.0)
        if at >= waves["time"].size:
            raise MeasureError(f"run ends right after the valid at {valid:.1f} ns")
        if waves["v(ovf)"][at] > FLAG_LEVEL:
            raise MeasureError(f"conversion reported at {valid:.1f} ns overflowed")
        found.append(Conversion(launch[-1], stop[0], lag, int(codes(waves, at)), valid))
    return found


def reported(waves, vdd, primes, since_ns=0.0, until_ns=np.inf, least=1):
    """The conversions between a release of rst_n or en and until_ns, checked against the priming frames.

    The logic launches every frame, so the first valid after the release must close launch
    primes + 1, and every later valid the frame after the one before it.
    """
    found = [c for c in conversions(waves, vdd) if since_ns < c.valid_ns < until_ns]
    if len(found) < least:
        raise MeasureError(f"{len(found)} reported conversion(s) after {since_ns:.1f} ns, the bench needs {least}")
    starts = rises(waves, "start_d", vdd / 2)
    first = found[0].valid_ns
    launched = int(np.count_nonzero((starts > since_ns) & (starts < first)))
    if launched < primes + 1:
        raise MeasureError(f"valid at {first:.1f} ns came in launch {launched} after {since_ns:.1f} ns, "
                           f"a priming frame (PRIME_FRAMES = {primes})")
    if launched > primes + 1:
        raise MeasureError(f"{launched} launches after {since_ns:.1f} ns before the first valid at {first:.1f} ns, "
                           f"so a reported frame strobed no valid (PRIME_FRAMES = {primes})")
    for before, after in zip(found, found[1:]):
        between = int(np.count_nonzero((starts > before.valid_ns) & (starts < after.valid_ns)))
        if between != 1:
            raise MeasureError(f"{between} launches between the valids at {before.valid_ns:.1f} "
                               f"and {after.valid_ns:.1f} ns, not one")
    return found


def rate_ksps(conversions):
    strobes = np.array([conversion.valid_ns for conversion in conversions])
    if strobes.size < 2:
        raise MeasureError("the rate needs two valid strobes")
    return 1e6 / float(np.mean(np.diff(strobes)))


# deck timing

def launches_after(release_ns, frames):
    """REF edges of the launches after rst_n or en rises at release_ns, with their valid strobes.

    The first edge after the release enters the synchroniser, aen rises two edges later, the wake
    runs WAKE_CYCLES, and the frame then resumes at the line reset, so the first launch comes
    RELEASE_CYCLES + WAKE_CYCLES edges after that first edge.
    """
    wake_cycles = interval.rtl_parameter("WAKE_CYCLES")
    first = (np.floor(release_ns / REF_PERIOD_NS) + 1 + RELEASE_CYCLES + wake_cycles) * REF_PERIOD_NS
    return [(first + frame * FRAME_NS, first + frame * FRAME_NS + VALID_AFTER_LAUNCH_NS) for frame in range(frames)]


def source_steps(text, source, vdd):
    """Mid-level crossings of a PWL source in a deck, as (ns, "rise" or "fall")."""
    found = re.findall(rf"^{source}\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", text, flags=re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f"the deck has {len(found)} PWL sources {source}, not one")
    words = found[0].replace("{vdd}", f"{vdd:g}").split()
    points = [(ns(time), float(level)) for time, level in zip(words[0::2], words[1::2])]
    steps = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            share = (vdd / 2 - v0) / (v1 - v0)
            steps.append((t0 + share * (t1 - t0), "rise" if v1 > v0 else "fall"))
    return steps


SCALE = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6}


def ns(value):
    """A SPICE time such as 3440n or 8.03u, in ns."""
    found = re.fullmatch(r"([-+0-9.e]+?)([fpnum]?)s?", value.strip().lower())
    if not found:
        raise MeasureError(f"{value!r} is not a time")
    number, suffix = found.groups()
    return float(number) * (SCALE[suffix] if suffix else 1e9)


@dataclass
class Segment:
    begin_ns: float
    end_ns: float
    options: str
    xtrtol: str = None


def tolerance_schedule(text):
    """The step limit of a deck's .tran and the options in force over each stretch of its run."""
    tran = re.findall(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, flags=re.M | re.I)
    if len(tran) != 1:
        raise MeasureError("the deck needs one .tran with a start time and a step limit")
    _, stop, start, max_step = tran[0]
    if ns(start) != 0:
        raise MeasureError(".tran must save from 0")
    end = ns(stop)

    control = re.findall(r"^\.control\s*$(.*?)^\.endc\s*$", text, flags=re.M | re.S | re.I)
    if len(control) != 1:
        raise MeasureError("the deck needs one .control block")
    segments, now, options, until, xtrtol = [], 0.0, None, None, None
    for line in control[0].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        command = words[0].lower()
        if command == "option":
            options = " ".join(words[1:])
        elif re.fullmatch(r"set\s+xtrtol\s*=\s*\S+", line.strip(), flags=re.I):
            xtrtol = line.split("=")[1].strip()
        elif re.fullmatch(r"unset\s+xtrtol", line.strip(), flags=re.I):
            xtrtol = None
        elif command == "stop":
            found = re.fullmatch(r"stop\s+when\s+time\s*>\s*(\S+)", line.strip(), flags=re.I)
            if not found:
                raise MeasureError(f"unread stop: {line.strip()}")
            until = ns(found.group(1))
        elif command in ("run", "resume"):
            if options is None:
                raise MeasureError(f"{command} before any option line")
            target = end if until is None else until
            if target <= now:
                raise MeasureError(f"{command} at {now:g} ns to {target:g} ns goes nowhere")
            segments.append(Segment(now, target, options, xtrtol))
            now = target
        elif command == "delete":
            until = None
    if now != end:
        raise MeasureError(f"the run stops at {now:g} ns, short of the .tran's {end:g} ns")
    return max_step, end, segments


def check_schedule(text, windows, xtrtol=None):
    """Fail unless the deck runs fine over every window (begin, end in ns) and coarse elsewhere, and
    its measured frames at the given xtrtol (None: XSPICE's own trtol of 1)."""
    step = interval.BENCH_STEP
    max_step, _, segments = tolerance_schedule(text)
    if max_step != step.max_step:
        raise MeasureError(f"step limit {max_step}, not the {step.max_step} of tsense.interval.BENCH_STEP")

    # overlapping windows run fine as one
    merged = []
    for begin, end in sorted(windows):
        if merged and begin <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((begin, end))
    windows = merged

    for segment in segments:
        inside = any(begin <= segment.begin_ns and segment.end_ns <= end for begin, end in windows)
        overlap = any(segment.begin_ns < end and begin < segment.end_ns for begin, end in windows)
        if segment.options == step.fine and not inside:
            raise MeasureError(f"{segment.begin_ns:g} to {segment.end_ns:g} ns runs fine outside the measured frames")
        if segment.options == step.coarse and overlap:
            raise MeasureError(f"{segment.begin_ns:g} to {segment.end_ns:g} ns runs coarse in a measured frame")
        if segment.options not in (step.fine, step.coarse):
            raise MeasureError(f"option {segment.options!r} is neither the coarse nor the fine one of tsense.interval.BENCH_STEP")
        if overlap and segment.xtrtol != xtrtol:
            raise MeasureError(f"{segment.begin_ns:g} to {segment.end_ns:g} ns runs a measured frame at xtrtol "
                               f"{segment.xtrtol}, not {xtrtol}")


def measured_window(launch_ns, valid_ns):
    return launch_ns - interval.BENCH_STEP.fine_before_ns, valid_ns + READ_AFTER_VALID_NS


# wake

@dataclass
class Wake:
    rise_ns: float
    after: list
    vbn_mv: float

    @property
    def first(self):
        return self.after[0]

    @property
    def steady(self):
        return self.after[-1]

    @property
    def measured(self):
        """The conversions run at the fine tolerance: the first reported one after the wake and the fifth."""
        return [self.first, self.steady]

    @property
    def wake_lsb(self):
        return abs(self.first.interval_ns - self.steady.interval_ns) / LSB_NS

    @property
    def wake_us(self):
        return (self.first.valid_ns - self.rise_ns) / 1e3


def en_rise(waves, vdd):
    """en's one rise at the logic's pin, after the IP has been off since the start."""
    time = waves["time"] * 1e9
    rising = edges.crossings(time, waves[EN], vdd / 2, "rise")
    falling = edges.crossings(time, waves[EN], vdd / 2, "fall")
    if waves[EN][0] > vdd / 2 or rising.size != 1 or falling.size != 0:
        raise MeasureError(f"en must start low and rise once ({rising.size} rises, {falling.size} falls)")
    return float(rising[0])


def check_held(waves, code, begin_ns, end_ns):
    """Fail unless the code outputs hold code at every saved point from begin_ns to end_ns."""
    time = waves["time"] * 1e9
    inside = (time >= begin_ns) & (time <= end_ns)
    if not inside.any():
        raise MeasureError(f"no saved point from {begin_ns:.1f} to {end_ns:.1f} ns")
    read = codes(waves, inside)
    wrong = np.nonzero(read != code)[0]
    if wrong.size:
        first = wrong[0]
        raise MeasureError(f"code reads {read[first]} at {time[inside][first]:.1f} ns, not {code}")


def wake(waves, vdd, primes):
    if primes >= STEADY_FRAME:
        raise MeasureError(f"PRIME_FRAMES = {primes} leaves no reported frame by frame {STEADY_FRAME}")
    rise = en_rise(waves, vdd)
    early = rises(waves, "valid", FLAG_LEVEL)
    if early.size and early[0] < rise:
        raise MeasureError(f"valid at {early[0]:.1f} ns while en was low")
    after = reported(waves, vdd, primes, since_ns=rise, least=STEADY_FRAME - primes)

    # the reset's code stays through the wake and the priming frames
    check_held(waves, 0, 0.0, after[0].valid_ns - READ_MARGIN_NS)
    vbn = float(np.interp(rise, waves["time"] * 1e9, waves[VBN])) if VBN in waves else float("nan")
    return Wake(rise, after[:STEADY_FRAME - primes], vbn * 1e3)


def analog_single_nj(waves, vdd, result):
    """The analog top's energy for one single conversion, in nJ: from en's rise through the wake and the
    priming frames to the end of the first reported frame, the next launch. The clear after en drops
    (at most seven cycles) is left out."""
    begin = result.rise_ns * 1e-9
    end = result.after[1].launch_ns * 1e-9
    return power.mean_power_uw(waves["time"], waves[power.SUPPLY], begin, end, 400001, vdd) * (end - begin) * 1e3


def measured_conversions(folder, vdd):
    """The fine-tolerance conversions of a sensor run folder."""
    waves = raw.load(Path(folder) / RAWFILE, NODES + [EN])
    return wake(waves, vdd, interval.prime_frames()).measured


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    primes = interval.prime_frames()
    waves = raw.load(folder / RAWFILE, NODES + [EN, VBN, power.SUPPLY])
    result = wake(waves, vdd, primes)
    if not result.vbn_mv < DISCHARGED_MV:
        raise MeasureError(f"vbn is {result.vbn_mv:.3f} mV when en rises, so the wake does not start from a "
                           f"discharged analog (at most {DISCHARGED_MV} mV)")

    measured = result.measured
    frames = {primes + 1: result.first, STEADY_FRAME: result.steady}
    print(f"off from the start, en rose at {result.rise_ns:.1f} ns with vbn at {result.vbn_mv:.3f} mV, "
          f"code 0 held to the first valid at {result.first.valid_ns:.1f} ns")
    for frame, conversion in frames.items():
        print(f"frame {frame} after en rose: code {conversion.code}, Tm {conversion.interval_ns:.3f} ns, "
              f"L {conversion.lag_ns:.3f} ns, Tm/LSB {conversion.interval_ns / LSB_NS:.3f}")
    print(f"code_err_lsb = {code_error_lsb([c.code for c in measured], [c.interval_ns for c in measured]):.6g}")
    print(f"rate_ksps = {rate_ksps(result.after):.6g}")
    print(f"wake_lsb = {result.wake_lsb:.6g}")
    print(f"wake_us = {result.wake_us:.6g}")

    # the logic runs in d_cosim and draws nothing from vdd, so this is the analog part of the power
    print(f"analog_uw = {power.frame_power_uw(waves, vdd, after_s=result.first.launch_ns * 1e-9):.6g}")
    print(f"analog_single_nj = {analog_single_nj(waves, vdd, result):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, MeasureError, interval.BenchError, OSError) as error:
        sys.exit(f"sensor: {error}")
