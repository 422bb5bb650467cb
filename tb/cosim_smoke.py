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


def prime_frames():
    """PRIME_FRAMES as the RTL sets it, which the build keeps."""
    found = re.findall(r"parameter\s+int\s+PRIME_FRAMES\s*=\s*(\d+)", (ROOT / "rtl" / "tsense_ctrl.sv").read_text())
    if len(found) != 1:
        raise SystemExit("rtl/tsense_ctrl.sv: can't read PRIME_FRAMES")
    return int(found[0])


def prepare(folder, build):
    """Copy the deck and the fragment into folder with the project paths filled in."""
    fragment = (ROOT / "rtl" / "cosim.inc").read_text()
    fragment = fragment.replace("$ROOT/build/rtl", str(build)).replace("$ROOT", str(ROOT))
    (folder / "cosim.inc").write_text(fragment)
    deck = (ROOT / "tb" / "cosim_smoke.sp").read_text()
    deck = deck.replace("$ROOT/rtl/cosim.inc", str(folder / "cosim.inc")).replace("$ROOT", str(ROOT))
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


def measure(raw_path, vdd, primes):
    names = ["ref_clk", "p0_s", "stop_s", "start_d", "valid", "ovf", *BITS]
    vectors = load(raw_path, [f"v({name})" for name in names])
    waves = {name: vectors[f"v({name})"] for name in names}
    time = vectors["time"]

    references = crossings(time, waves["ref_clk"], vdd / 2)
    phases = crossings(time, waves["p0_s"], vdd / 2)
    launches = crossings(time, waves["start_d"], vdd / 2)
    stops = crossings(time, waves["stop_s"], vdd / 2)
    strobes = crossings(time, waves["valid"], 0.5)
    if len(strobes) == 0:
        raise SystemExit("no valid strobe")

    # every frame that ends in the run raises valid, except the priming frames
    failures = 0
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
                        help="folder with tsense_ctrl.vvp, built by rtl/build.sh")
    parser.add_argument("--work", type=Path, help="run folder (a new temporary one otherwise)")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    if not (args.build / "tsense_ctrl.vvp").is_file():
        raise SystemExit(f"{args.build / 'tsense_ctrl.vvp'} is missing; run rtl/build.sh first")
    primes = prime_frames()
    folder = args.work or Path(tempfile.mkdtemp(prefix="cosim_smoke_"))
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder, args.build.resolve())
    cpu = simulate(folder)
    print(f"cpu_s = {cpu:.2f}")
    try:
        failures = measure(folder / "cosim_smoke.raw", args.vdd, primes)
    except RawError as error:
        raise SystemExit(str(error))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
