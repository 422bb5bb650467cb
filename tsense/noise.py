"""noise bench: relative noise of the line's delay from vbn and from its own starving branches."""

import math
import os
import re
import sys
from pathlib import Path

from tsense.measure import MeasureError, print_figures

RESULTS = "noise.txt"
NAMES = ("vbn_v", "branch_a", "branch_1mv_a", "vbn_noise_v", "branch_noise_v_per_ua")
SLOW_EDGES = 4
SENSE_OHMS = 1e6


def read_results(text):
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"(\w+)\s+(\S+)", line.strip())
        if not found:
            raise MeasureError(f"unreadable line in {RESULTS}: '{line}'")
        try:
            values[found.group(1)] = float(found.group(2))
        except ValueError as error:
            raise MeasureError(f"{found.group(1)} is not a number: '{found.group(2)}'") from error
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"{RESULTS} lacks {', '.join(missing)}")
    return values


def figures(values):
    """Delay noise as a share of D.

    The delay is a fixed charge over the starved current, so a relative current change moves D by the
    same share. vbn is common to every stage; each of the four slow edges has its own branch, so their
    noise adds in power over edges that each last a quarter of D.
    """
    current = values["branch_a"]
    if current <= 0:
        raise MeasureError("the starving branch carries no current")
    per_volt = (values["branch_1mv_a"] - current) / 1e-3 / current
    from_vbn = abs(per_volt) * values["vbn_noise_v"]
    per_edge = values["branch_noise_v_per_ua"] / SENSE_OHMS / current
    from_line = per_edge / math.sqrt(SLOW_EDGES)
    return {
        "vbn_noise_uv": values["vbn_noise_v"] * 1e6,
        "vbn_pct_per_mv": per_volt * 1e-3 * 100,
        "branch_noise_ppm": per_edge * 1e6,
        "delay_ppm_vbn": from_vbn * 1e6,
        "delay_ppm_line": from_line * 1e6,
        "delay_ppm": math.hypot(from_vbn, from_line) * 1e6,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print_figures(figures(read_results((folder / RESULTS).read_text())))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"noise: {error}")
