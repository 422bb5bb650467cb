"""Run the d_cosim smoke deck and check its codes against the stop times."""

import argparse
import math
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tsense.edges import crossings  # noqa: E402
from tsense.raw import RawError, load  # noqa: E402

PERIOD = 8e-9
LSB = PERIOD / 6
FRAME_CYCLES = 248
BITS = [f"code_{index}" for index in range(11)]
LOAD_CYCLE = 243

# rst_n rises in the deck
RELEASE = 20e-9

# aen rises on the third ref_sync edge after the release. ref_clk's edge 0.3 ns after that one is
# cycle 0 of the wake, run rises on cycle WAKE_CYCLES, and the first launch comes five cycles later.
AEN_RISE_EDGE = 3
LAUNCH_AFTER_WAKE = FRAME_CYCLES - LOAD_CYCLE


def prime_frames():
    """PRIME_FRAMES as the RTL sets it, which the build keeps."""
    found = re.findall(r"parameter\s+int\s+PRIME_FRAMES\s*=\s*(\d+)", (ROOT / "rtl" / "tsense_ctrl.sv").read_text())
    if len(found) != 1:
        raise SystemExit("rtl/tsense_ctrl.sv: can't read PRIME_FRAMES")
    return int(found[0])


def wake_cycles(build):
    """WAKE_CYCLES as the build set it, from its yosys script."""
    script = build / "synth.ys"
    found = re.findall(r"-G WAKE_CYCLES=(\d+)", script.read_text()) if script.is_file() else []
    if len(found) != 1:
        raise SystemExit(f"{script}: can't read WAKE_CYCLES; run rtl/build.sh first")
    return int(found[0])


def prepare(folder, build, wake):
    """Copy the deck and the fragment into folder with the project paths and the wake filled in."""
    fragment = (ROOT / "rtl" / "cosim.inc").read_text()
    fragment = fragment.replace("$ROOT/build/rtl", str(build)).replace("$ROOT", str(ROOT))
    (folder / "cosim.inc").write_text(fragment)
    deck = (ROOT / "tb" / "cosim_smoke.sp").read_text()
    deck = deck.replace("$ROOT/rtl/cosim.inc", str(folder / "cosim.inc")).replace("$ROOT", str(ROOT))
    if deck.count(".param wake_cycles=200\n") != 1:
        raise SystemExit("tb/cosim_smoke.sp: no '.param wake_cycles=200' line to set")
    deck = deck.replace(".param wake_cycles=200\n", f".param wake_cycles={wake}\n")
    (folder / "cosim_smoke.sp").write_text(deck)


def simulate(folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed, see {folder / 'ngspice.log'}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def measure(raw_path, vdd, primes, wake):
    names = ["ref_clk", "ref_sync", "aen_d", "p0_s", "stop_s", "start_d", "valid", "ovf", *BITS]
    vectors = load(raw_path, [f"v({name})" for name in names])
    waves = {name: vectors[f"v({name})"] for name in names}
    time = vectors["time"]

    references = crossings(time, waves["ref_clk"], vdd / 2)
    syncs = crossings(time, waves["ref_sync"], vdd / 2)
    phases = crossings(time, waves["p0_s"], vdd / 2)
    launches = crossings(time, waves["start_d"], vdd / 2)
    stops = crossings(time, waves["stop_s"], vdd / 2)
    strobes = crossings(time, waves["valid"], 0.5)
    aen_rises = crossings(time, waves["aen_d"], vdd / 2)
    aen_falls = crossings(time, waves["aen_d"], vdd / 2, "fall")
    if len(strobes) == 0:
        raise SystemExit("no valid strobe")
    if len(aen_rises) == 0 or len(launches) == 0:
        raise SystemExit("aen never rose or the line was never launched")

    # aen on the third ref_sync edge after the release and no fall, the first launch after the wake
    failures = 0
    aen_edge = syncs[syncs > RELEASE][AEN_RISE_EDGE - 1]
    first_launch = references[references > aen_edge][wake + LAUNCH_AFTER_WAKE]
    print(f"aen_rise_ns = {aen_rises[0] * 1e9:.3f}")
    print(f"first_launch_ns = {launches[0] * 1e9:.3f}")
    if not 0 < aen_rises[0] - aen_edge < 0.5e-9 or len(aen_rises) != 1 or len(aen_falls) != 0:
        print(f"aen should rise once, just after the ref_sync edge at {aen_edge * 1e9:.3f} ns")
        failures += 1
    if not 0 < launches[0] - first_launch < 0.5e-9:
        print(f"the first launch should follow the ref_clk edge at {first_launch * 1e9:.3f} ns")
        failures += 1

    # every frame that ends in the run raises valid, except the priming frames
    worst = 0
    ended = int(np.sum(launches + LOAD_CYCLE * PERIOD < time[-1]))
    unreported = int(np.sum(launches < strobes[0])) - 1
    print(f"frames = {ended}")
    print(f"unreported_frames = {unreported}")
    if unreported != primes or len(strobes) != ended - primes:
        print(f"expected {primes} unreported frames and {ended - primes} strobes, got {len(strobes)} strobes")
        failures += 1
    for strobe in strobes:
        # result read in the middle of the strobe
        bits = [np.interp(strobe + PERIOD / 2, time, waves[name]) > 0.5 for name in BITS]
        code = sum(int(bit) << index for index, bit in enumerate(bits))
        overflow = np.interp(strobe + PERIOD / 2, time, waves["ovf"]) > 0.5

        launch_edges = launches[launches < strobe]
        if len(launch_edges) == 0:
            print(f"valid at {strobe * 1e9:.3f} ns has no launch before it")
            failures += 1
            continue
        launch = references[references <= launch_edges[-1]][-1]
        first_phase = phases[phases > launch][0]
        frame_stops = stops[(stops > launch) & (stops < strobe)]
        if len(frame_stops) == 0:
            expected = None
        else:
            expected = math.floor((frame_stops[0] - first_phase) / LSB)
        print(f"launch {launch * 1e9:.3f} ns, ring {first_phase * 1e9:.3f} ns, "
              f"stop {frame_stops[0] * 1e9 if len(frame_stops) else float('nan'):.3f} ns: "
              f"code {code} ovf {int(overflow)}, expected {expected}")
        if expected is None:
            failures += int(not overflow or code != 0)
        else:
            failures += int(overflow or code != expected)
            worst = max(worst, abs(code - expected))

    print(f"strobes = {len(strobes)}")
    if len(strobes) > 1:
        spacing = np.diff(strobes)
        print(f"frame_cycles = {np.mean(spacing) / PERIOD:.3f}")
        print(f"rate_ksps = {1e-3 / np.mean(spacing):.2f}")
        failures += int(np.any(np.abs(spacing / PERIOD - FRAME_CYCLES) > 0.01))
    print(f"code_err_lsb = {worst}")
    print(f"failures = {failures}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "rtl",
                        help="folder with tsense_ctrl.vvp and synth.ys, built by rtl/build.sh")
    parser.add_argument("--work", type=Path, help="run folder (a new temporary one otherwise)")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    if not (args.build / "tsense_ctrl.vvp").is_file():
        raise SystemExit(f"{args.build / 'tsense_ctrl.vvp'} is missing; run rtl/build.sh first")
    primes = prime_frames()
    wake = wake_cycles(args.build)
    folder = args.work or Path(tempfile.mkdtemp(prefix="cosim_smoke_"))
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder, args.build.resolve(), wake)
    cpu = simulate(folder)
    print(f"cpu_s = {cpu:.2f}")
    try:
        failures = measure(folder / "cosim_smoke.raw", args.vdd, primes, wake)
    except RawError as error:
        raise SystemExit(str(error))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
