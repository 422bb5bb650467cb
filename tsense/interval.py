"""One delay-line-plus-ring transient: run it, then take D, L and Tm from its rawfile."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tsense import edges, raw
from tsense.measure import LAG_CYCLES, LOCK_SPREAD_NS, REF_PERIOD_NS

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "tdl.sp"
RTL = ROOT / "rtl" / "tsense_ctrl.sv"

LAUNCH_CYCLE = 40
LAUNCH_DELAY_NS = 0.6
WINDOW_NS = 1950.0

# A primed run launches the line in cycle 10 and in every following frame, resets it from cycle 243
# as the logic does, and measures the launch after the priming frames: vbn then carries the kicks
# of the conversions before it, as in every reported conversion.
PRIME_CYCLE = 10
FRAME_CYCLES = 248
RESET_CYCLE = 243
RESET_RELEASE_NS = 40.0
EDGE_NS = 0.1


@dataclass(frozen=True)
class Step:
    """Time step settings: the priming frames run at the coarse tolerance up to fine_before_ns ahead of
    the measured launch, and the rest at the fine one."""
    max_step: str
    coarse: str
    fine: str
    fine_before_ns: float


# The priming frames run at a loose tolerance, and the measured frame from 600 ns before its launch at
# ngspice's default. The prime_check bench compares this with fine steps throughout.
BENCH_STEP = Step(max_step="1n", coarse="reltol=1e-2", fine="reltol=1e-3", fine_before_ns=600.0)
FINE_STEP = Step(max_step="100p", coarse="reltol=1e-3", fine="reltol=1e-3", fine_before_ns=0.0)

# ring edge order from p0 rising: (wire, edge)
RING_EDGES = [("p0_s", "rise"), ("p1_s", "fall"), ("p2_s", "rise"),
              ("p0_s", "fall"), ("p1_s", "rise"), ("p2_s", "fall")]
SAVED = ["v(refin)", "v(ref_clk)", "v(p0_s)", "v(p1_s)", "v(p2_s)", "v(stop_s)"]


class BenchError(RuntimeError):
    pass


@dataclass
class Interval:
    temp: float
    vdd: float
    delay_ns: float       # D: REF pin at launch to STOP at the sampler clock pin
    lag_ns: float         # L: REF pin to p0 rising, over the ring cycles before STOP
    capture_ns: tuple     # register A's ring edge after REF at the logic clock: min, max
    stop_ns: float = None
    first_delay_ns: float = None   # a primed run's first conversion, launched from a settled line

    @property
    def interval_ns(self):
        return self.delay_ns - self.lag_ns


def rtl_parameter(name):
    """An integer parameter of the conversion logic, read from the RTL so the benches follow the logic."""
    if not RTL.is_file():
        raise BenchError(f"{RTL}: missing, so {name} is unknown")
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(-?\d+)", RTL.read_text())
    if len(found) != 1:
        raise BenchError(f"{RTL}: {len(found)} {name} parameters, not one")
    return int(found[0])


def capture_edge():
    """Register A's ring edge."""
    return rtl_parameter("K_EDGE")


def prime_frames():
    """Frames the logic converts without reporting after reset or enable."""
    frames = rtl_parameter("PRIME_FRAMES")
    if frames < 0:
        raise BenchError(f"{RTL}: PRIME_FRAMES is {frames}, not a count")
    return frames


def core_source(netlist_text):
    """Whether the core in a netlist is its schematic or its extracted layout."""
    if not re.search(r"^\.subckt\s+core\s", netlist_text, flags=re.M | re.I):
        raise BenchError("the netlist holds no core subcircuit")
    return "extracted" if re.search(r"^\*\s*core, extracted", netlist_text, flags=re.M) else "schematic"


def core_is_drawn(config=ROOT / "signoff" / "nelta_ilo.toml"):
    """True when the sensor's configuration gives core a layout, so the benches must see it extracted."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    cells = [cell for cell in settings.get("cell", []) if cell.get("name") == "core"]
    return any(cell.get("layout") for cell in cells)


def signoff_file(variable):
    """A file that signoff names in a command bench's environment, such as SIGNOFF_NETLIST."""
    value = os.environ.get(variable)
    if not value:
        raise BenchError(f"{variable} must be set (run through signoff)")
    return Path(value)


def launches_ns(primes=0):
    """Launch times at START's source, one a frame: the measured launch last."""
    if primes == 0:
        return [LAUNCH_CYCLE * REF_PERIOD_NS + LAUNCH_DELAY_NS]
    first = PRIME_CYCLE * REF_PERIOD_NS + LAUNCH_DELAY_NS
    return [first + frame * FRAME_CYCLES * REF_PERIOD_NS for frame in range(primes + 1)]


def source_waves(vdd, primes=0):
    """PWL points of START and of the line reset."""
    def points(pairs):
        return " ".join(f"{time:.4f}n {level:g}" for time, level in pairs)

    launches = launches_ns(primes)
    start = [(0.0, 0.0), (launches[0], 0.0), (launches[0] + EDGE_NS, vdd)]
    reset = [(0.0, vdd), (RESET_RELEASE_NS, vdd), (RESET_RELEASE_NS + EDGE_NS, 0.0)]
    for launch, following in zip(launches, launches[1:]):
        fall = launch + RESET_CYCLE * REF_PERIOD_NS
        start += [(fall, vdd), (fall + EDGE_NS, 0.0), (following, 0.0), (following + EDGE_NS, vdd)]
        reset += [(fall, 0.0), (fall + EDGE_NS, vdd), (following, vdd), (following + EDGE_NS, 0.0)]
    return points(start), points(reset)


def write_deck(folder, name, temp, vdd, netlist=None, primes=0, step=BENCH_STEP):
    header = signoff_file("SIGNOFF_HEADER")
    netlist = netlist or signoff_file("SIGNOFF_NETLIST")
    launch_ns = launches_ns(primes)[-1]
    start, reset = source_waves(vdd, primes)
    values = {
        "HEADER": str(header), "NETLIST": str(netlist), "ROOT": str(ROOT),
        "TEMP": f"{temp:g}", "VDD": f"{vdd:g}", "START": start, "RESET": reset,
        "ARM": f"{launch_ns:g}n", "TSTOP": f"{launch_ns + WINDOW_NS:g}n", "MAXSTEP": step.max_step,
        "FINEAT": f"{max(launch_ns - step.fine_before_ns, 0.0):g}n",
        "COARSE": step.coarse if primes else step.fine, "FINE": step.fine,
        "STOPLEVEL": f"{0.8 * vdd:g}", "RAW": f"{name}.raw",
    }
    text = TEMPLATE.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    if "@" in re.sub(r"^\*.*$", "", text, flags=re.M):
        raise BenchError(f"{TEMPLATE}: a placeholder was left unfilled")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    return deck


def run_deck(deck):
    """Run ngspice on a deck in its own folder, logging beside it; fail loudly on any ngspice error."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error", text, flags=re.I | re.M):
        raise BenchError(f"{log}: ngspice failed (exit {done.returncode})")
    return log


def simulate(folder, name, temp, vdd, netlist=None, primes=0, step=BENCH_STEP):
    """Run one transient; fail loudly on any ngspice error."""
    run_deck(write_deck(folder, name, temp, vdd, netlist, primes, step))
    return Path(folder) / f"{name}.raw"


def measure(rawfile, temp, vdd, edge_k, primes=0):
    try:
        return measure_waves(raw.load(rawfile, SAVED), temp, vdd, edge_k, primes)
    except BenchError as error:
        raise BenchError(f"{rawfile}: {error}") from error


def conversion_delays(ref_pin, stops, launches):
    """Each launch's REF pin edge to the first STOP after it, and that STOP."""
    found = []
    for number, launch_ns in enumerate(launches):
        launch = ref_pin[(ref_pin <= launch_ns) & (ref_pin > launch_ns - REF_PERIOD_NS)]
        if launch.size != 1:
            raise BenchError(f"no single REF edge before launch {number + 1}")
        later = launches[number + 1] if number + 1 < len(launches) else np.inf
        stop = stops[(stops > launch[0]) & (stops < later)]
        if stop.size == 0:
            raise BenchError(f"STOP never rose after launch {number + 1}")
        found.append((float(stop[0] - launch[0]), float(stop[0])))
    return found


def measure_waves(waves, temp, vdd, edge_k, primes=0):
    time_ns = waves["time"] * 1e9
    half = vdd / 2

    def cross(node, edge="rise"):
        return edges.crossings(time_ns, waves[f"v({node})"], half, edge)

    ref_pin = cross("refin")
    stops = cross("stop_s")
    if stops.size == 0:
        raise BenchError("STOP never rose")
    conversions = conversion_delays(ref_pin, stops, launches_ns(primes))
    delay, stop = conversions[-1]

    # lag over the ring cycles before STOP
    try:
        lag = edges.mean_lag(ref_pin, cross("p0_s"), stop, LAG_CYCLES, LOCK_SPREAD_NS)
    except edges.LagError as error:
        raise BenchError(str(error)) from error

    # register A's clock edge after REF at the logic clock, over the same cycles
    wire, edge = RING_EDGES[edge_k]
    captures = cross(wire, edge)
    captures = captures[(captures < stop) & (captures > stop - LAG_CYCLES * REF_PERIOD_NS)]
    clock = cross("ref_clk")
    if captures.size == 0:
        raise BenchError(f"no edge {edge_k} before STOP")
    try:
        after = [edges.since_latest(capture, clock) for capture in captures]
    except edges.LagError as error:
        raise BenchError(str(error)) from error
    first = conversions[0][0] if primes else None
    return Interval(temp, vdd, float(delay), lag, (min(after), max(after)), stop, first)


def run(folder, name, temp, vdd, edge_k, netlist=None, primes=0, step=BENCH_STEP):
    return measure(simulate(folder, name, temp, vdd, netlist, primes, step), temp, vdd, edge_k, primes)
