import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAW = re.compile(r"^magic .*layout/core\.tcl build/gds/core\.gds", re.M)


def simulating_targets():
    """Targets whose recipe runs signoff sim or the sweep, read from the Makefile itself."""
    targets, current = set(), None
    for line in (ROOT / "Makefile").read_text().splitlines():
        rule = re.match(r"^([\w.-]+):", line)
        if rule and not line.startswith("\t"):
            current = rule.group(1)
        elif line.startswith("\t") and current and re.search(r"signoff sim|tsense\.sweep", line):
            targets.add(current)
    return sorted(targets)


def dry_run(target):
    """make's dry run from a state with nothing built, as on a fresh clone."""
    env = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    done = subprocess.run(["make", "-n", "-B", "-C", str(ROOT), target], capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_the_simulating_targets_are_found():
    assert {"typ", "corners", "crossings", "model", "sweep-long"} <= set(simulating_targets())


@pytest.mark.parametrize("target", simulating_targets())
def test_every_simulating_target_draws_the_core_first(target):
    steps = dry_run(target)
    draw = DRAW.search(steps)
    assert draw, f"make {target} never draws the core's GDS"
    first_simulation = re.search(r"^(signoff sim|.*tsense\.sweep)", steps, re.M)
    assert first_simulation and draw.start() < first_simulation.start()
