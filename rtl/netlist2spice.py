#!/usr/bin/env python3
"""Write a yosys JSON netlist of kit cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys
import tomllib

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Signal wire on metal1, from the OpenROAD flow's sky130hd RC settings. The kit's Liberty gives
# 0.0142 fF/um, about a tenth of what its own metal stack extracts, so only its lengths are used.
WIRE_FF_PER_UM = 0.172


def kit_pins(spice_path):
    pins = {}
    with open(spice_path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt "):
                fields = line.split()
                pins[fields[1]] = fields[2:]
    return pins


def wire_lengths(liberty_path):
    """The Liberty's default wire-load model: its length table by fanout, in um, and the slope beyond it."""
    text = open(liberty_path).read()
    default = re.search(r'default_wire_load\s*:\s*"?([\w.]+)"?\s*;', text)
    if not default:
        raise SystemExit(f"{liberty_path} names no default_wire_load")
    group = re.search(r'wire_load\s*\(\s*"?' + re.escape(default.group(1)) + r'"?\s*\)\s*\{([^}]*)\}', text)
    if not group:
        raise SystemExit(f"{liberty_path} has no wire_load group {default.group(1)}")
    body = group.group(1)
    table = {int(fanout): float(length)
             for fanout, length in re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([-\d.eE+]+)\s*\)", body)}
    slope = re.search(r"slope\s*:\s*([-\d.eE+]+)\s*;", body)
    if not table or not slope:
        raise SystemExit(f"{liberty_path}: wire_load {default.group(1)} lacks fanout_length or slope")
    return table, float(slope.group(1))


def wire_length_um(fanout, table, slope):
    """Estimated length of a net with this many sinks: the table's entry, or its last entry plus the slope
    for each sink beyond it."""
    if fanout in table:
        return table[fanout]
    last = max(table)
    return table[last] + slope * (fanout - last)


def unextracted(kinds, config_path):
    """The cell types that the sign-off configuration doesn't simulate from their extracted layout."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics")}
    return sorted(set(kinds) - extracted)


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_").lower()


def bit_names(module):
    names = {}

    # ports first, one pin a bit
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                raise SystemExit(f"port {port} is tied to a constant; add a tie cell")
            name = port if len(info["bits"]) == 1 else f"{port}_{index}"
            if bit in names:
                raise SystemExit(f"ports {names[bit]} and {name} share one net")
            names[bit] = spice_name(name)

    # then named wires, then the rest by number
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name") or net.startswith("$"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                name = net if len(info["bits"]) == 1 else f"{net}_{index}"
                names[bit] = spice_name(name)
    return names


def convert(netlist, top, pins, wire_model=None):
    module = netlist["modules"][top]
    names = bit_names(module)
    used = set(names.values())
    if {"vdd", "vss"} & used:
        raise SystemExit("a net is named vdd or vss")

    def net(bit):
        if isinstance(bit, str):
            raise SystemExit(f"constant {bit!r} on a cell pin; map constants to tie cells")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    directions = {
        kind: {pin: info["direction"] for pin, info in cell_module.get("ports", {}).items()}
        for kind, cell_module in netlist["modules"].items()
    }

    ports = []
    for port, info in module["ports"].items():
        ports += [net(bit) for bit in info["bits"]]

    lines = [f".subckt {top} {' '.join(ports)} vdd vss"]
    counts = {}
    sinks = {}

    # output ports count as one sink each
    for port, info in module["ports"].items():
        if info["direction"] == "output":
            for bit in info["bits"]:
                sinks[net(bit)] = sinks.get(net(bit), 0) + 1

    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"cell {name} has type {kind}, which is not a kit cell")
        nodes = []
        for pin in pins[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
                if directions.get(kind, {}).get(pin) == "input":
                    sinks[nodes[-1]] = sinks.get(nodes[-1], 0) + 1
            elif directions.get(kind, {}).get(pin) == "output":
                nodes.append(f"open{index}_{pin.lower()}")
            else:
                raise SystemExit(f"cell {name} ({kind}) leaves input {pin} open")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1

    # estimated wire loads, one a net by its sinks
    wire_ff = 0.0
    if wire_model:
        table, slope = wire_model
        for index, name in enumerate(sorted(sinks)):
            load = wire_length_um(sinks[name], table, slope) * WIRE_FF_PER_UM
            wire_ff += load
            lines.append(f"cwire{index} {name} vss {load:.4g}f")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", counts, wire_ff


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--kit", required=True, help="the kit's cell netlist")
    parser.add_argument("--top", default="tsense_ctrl")
    parser.add_argument("--wire-load", metavar="LIBERTY", help="add estimated wire loads from this Liberty's default wire-load model")
    parser.add_argument("--config", help="sign-off configuration that must list every cell type used, extracted")
    args = parser.parse_args()

    with open(args.json) as handle:
        netlist = json.load(handle)
    wire_model = wire_lengths(args.wire_load) if args.wire_load else None
    text, counts, wire_ff = convert(netlist, args.top, kit_pins(args.kit), wire_model)
    if args.config:
        missing = unextracted(counts, args.config)
        if missing:
            raise SystemExit(f"{args.config} has no extracted [[cell]] entry for {', '.join(missing)}")
    with open(args.spice, "w") as handle:
        handle.write(f"* {args.top}: synthesised kit cells\n" + text)

    flops = sum(n for kind, n in counts.items() if re.search(r"__(df|edf|dl)", kind))
    print(f"cells = {sum(counts.values())}")
    print(f"sequential = {flops}")
    if wire_model:
        print(f"wire_ff = {wire_ff:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
