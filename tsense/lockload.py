"""lock_load bench: the lock bench on the extracted core with its ring nodes' extracted load doubled."""

import os
import re
import sys
from pathlib import Path

from tsense import interval, lock, measure
from tsense.raw import RawError, load

ROOT = interval.ROOT
BENCH = ROOT / "benches" / "lock.sp"
RING_NODES = ("xilo_n0", "xilo_n1", "xilo_n2")
ADDED_PREFIX = "cload_"
LOADED_NETLIST = "cells_loaded.spice"
DECK = "lock_load.sp"
TITLE = "* lock_load: oscillator core from power-up, locked to REF, twice the extracted ring-node load"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)


def spice_number(word):
    """The value of a SPICE number such as 1.2f or 3e-15; letters after the scale are ignored."""
    found = NUMBER.fullmatch(word)
    if not found:
        raise interval.BenchError(f"'{word}' is not a SPICE number")
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def statements(lines):
    """Each statement with its first line's index, with continuation lines joined and inline comments cut."""
    joined = []
    for index, line in enumerate(lines):
        text = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if text.startswith("+") and joined:
            joined[-1][1] += " " + text[1:]
        elif text and not text.startswith("*"):
            joined.append([index, text])
    return joined


def core_extent(lines):
    """Indices of core's .subckt and .ends lines, and its port names."""
    start = ports = None
    for index, text in statements(lines):
        words = text.split()
        keyword = words[0].lower()
        if start is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() == "core":
            start = index
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
        elif start is not None and keyword == ".ends":
            return start, index, ports
    if start is None:
        raise interval.BenchError("the netlist holds no core subcircuit")
    raise interval.BenchError("core's subcircuit has no .ends")


def core_statements(lines):
    start, end, _ = core_extent(lines)
    return [text for index, text in statements(lines) if start < index < end]


def capacitance(words):
    """A capacitor's value, given plainly or as c=VALUE after its two nodes."""
    for word in words[3:]:
        key, _, value = word.rpartition("=")
        if key.lower() in ("", "c"):
            return spice_number(value)
    raise interval.BenchError(f"no value on capacitor {words[0]}")


def ring_loads(text, nodes=RING_NODES):
    """Sum of the extracted capacitance on each ring node inside core, in F.

    A coupling capacitor counts in full on every ring node that it touches.
    """
    if interval.core_source(text) != "extracted":
        raise interval.BenchError("core in the netlist is its schematic, so it has no extracted ring-node load")
    loads = dict.fromkeys(nodes, 0.0)
    for statement in core_statements(text.splitlines()):
        words = statement.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        touched = {word.lower() for word in words[1:3]} & set(nodes)
        if not touched:
            continue
        value = capacitance(words)
        for node in touched:
            loads[node] += value
    bare = [node for node, value in loads.items() if value <= 0]
    if bare:
        raise interval.BenchError(f"no extracted capacitance on {', '.join(bare)} in core")
    return loads


def loaded_netlist(text, loads):
    """The netlist with one more capacitor per ring node inside core, from the node to core's vss port."""
    lines = text.splitlines(keepends=True)
    _, end, ports = core_extent(lines)
    if "vss" not in ports:
        raise interval.BenchError(f"core has no vss port (ports: {' '.join(ports)})")
    names = {statement.split()[0].lower() for statement in core_statements(lines)}
    added = ["* twice the extracted ring-node load\n"]
    for node, value in loads.items():
        name = f"{ADDED_PREFIX}{node}"
        if name.lower() in names:
            raise interval.BenchError(f"core already holds an element named {name}")
        added.append(f"{name} {node} vss {value:.9g}\n")
    return "".join(lines[:end] + added + lines[end:])


def lock_deck(header, netlist):
    """The lock bench's own text under a new title, on the given header and netlist, one ngspice thread."""
    body = BENCH.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    body, count = re.subn(r"(?im)^\.control[ \t]*$", ".control\nset num_threads=1", body, count=1)
    if count != 1:
        raise interval.BenchError(f"{BENCH}: no .control block")
    if "$" in re.sub(r"(?m)^\*.*$", "", body):
        raise interval.BenchError(f"{BENCH}: a variable was left unfilled")
    return f"{TITLE}\n.include {header}\n.include {netlist}\n{body}"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header = interval.signoff_file("SIGNOFF_HEADER").resolve()
        netlist = interval.signoff_file("SIGNOFF_NETLIST")
        text = netlist.read_text()
        loads = ring_loads(text)
        for node, value in loads.items():
            print(f"ring node {node}: {value * 1e15:.3f} fF extracted, {value * 1e15:.3f} fF added")
        copy = folder / LOADED_NETLIST
        copy.write_text(loaded_netlist(text, loads))
        deck = folder / DECK
        deck.write_text(lock_deck(header, copy))
        interval.run_deck(deck)
        result = lock.figures(load(folder / lock.RAWFILE, lock.VECTORS))
    except (interval.BenchError, measure.MeasureError, RawError, OSError) as error:
        print(f"lock_load: {error}", file=sys.stderr)
        return 1
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
