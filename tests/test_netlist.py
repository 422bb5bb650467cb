import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

import netlist2spice  # noqa: E402

LIBERTY = """library (test) {
    wire_load("Small") {
      capacitance : 1.42e-05;
      slope : 8.0;
      fanout_length( 1, 20.0);
      fanout_length( 2, 30.0);
      fanout_length( 3, 50.0);
    }
    default_wire_load : "Small" ;
}
"""

# a drives u0 and u2; y_0 goes out and into u1; y_1 goes out only; u2 drives a net nothing reads
NETLIST = {
    "modules": {
        "top": {
            "ports": {
                "a": {"direction": "input", "bits": [2]},
                "y": {"direction": "output", "bits": [3, 4]},
            },
            "netnames": {},
            "cells": {
                "u0": {"type": "inv", "connections": {"A": [2], "Y": [3]}},
                "u1": {"type": "inv", "connections": {"A": [3], "Y": [4]}},
                "u2": {"type": "inv", "connections": {"A": [2], "Y": [5]}},
            },
        },
        "inv": {"ports": {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}}},
    }
}
PINS = {"inv": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_wire_lengths_from_the_default_model(tmp_path):
    table, slope = netlist2spice.wire_lengths(write(tmp_path, "cells.lib", LIBERTY))
    assert table == {1: 20.0, 2: 30.0, 3: 50.0}
    assert slope == 8.0


def test_wire_length_past_the_table_grows_by_the_slope():
    table = {1: 20.0, 2: 30.0, 3: 50.0}
    assert netlist2spice.wire_length_um(2, table, 8.0) == 30.0
    assert netlist2spice.wire_length_um(5, table, 8.0) == 66.0


def test_liberty_without_a_default_model_fails(tmp_path):
    text = LIBERTY.replace('default_wire_load : "Small" ;', "")
    with pytest.raises(SystemExit, match="default_wire_load"):
        netlist2spice.wire_lengths(write(tmp_path, "cells.lib", text))


def test_liberty_without_lengths_fails(tmp_path):
    text = "\n".join(line for line in LIBERTY.splitlines() if "fanout_length" not in line)
    with pytest.raises(SystemExit, match="fanout_length"):
        netlist2spice.wire_lengths(write(tmp_path, "cells.lib", text))


def test_each_net_gets_the_load_of_its_sinks():
    table = {1: 20.0, 2: 30.0, 3: 50.0}
    text, counts, wire_ff = netlist2spice.convert(NETLIST, "top", PINS, (table, 8.0))
    loads = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("cwire")}
    per_um = netlist2spice.WIRE_FF_PER_UM

    # a feeds two inputs, y_0 an input and the port, y_1 the port alone, n5 nothing
    assert loads == {"a": f"{30.0 * per_um:.4g}f", "y_0": f"{30.0 * per_um:.4g}f", "y_1": f"{20.0 * per_um:.4g}f"}
    assert wire_ff == pytest.approx(80.0 * per_um)
    assert counts == {"inv": 3}


def test_no_wire_model_adds_no_capacitor():
    text, _, wire_ff = netlist2spice.convert(NETLIST, "top", PINS)
    assert "cwire" not in text
    assert wire_ff == 0.0


def test_a_cell_type_missing_from_the_configuration_is_named(tmp_path):
    config = write(tmp_path, "signoff.toml", """
[[cell]]
name = "inv"
parasitics = "c"

[[cell]]
name = "nand"
schematic = "nand.sp"
""")
    assert netlist2spice.unextracted({"inv": 3, "nand": 1, "nor": 2}, config) == ["nand", "nor"]
