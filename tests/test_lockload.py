from pathlib import Path

import numpy as np
import pytest

from tsense import interval, lock, lockload

CASES = Path(__file__).parent / "cases"
EXTRACTED = (CASES / "lockload_extracted.spice").read_text()
VDD = 1.8
PERIOD = 8e-9


def ring_waves(widths, lag=4.3e-9, stop=2.5e-6, step=10e-12):
    """REF and three locked ring phases with 20 ps edges, p0 rising lag after each REF rise."""
    time = np.arange(0, stop, step)
    ref_rises = np.arange(PERIOD, stop, PERIOD)

    def wave(rises, falls):
        edges = sorted([(t, 0.0, VDD) for t in rises] + [(t, VDD, 0.0) for t in falls])
        corners = [(t - 10e-12, before) for t, before, _ in edges] + [(t + 10e-12, after) for t, _, after in edges]
        corners.sort()
        return np.interp(time, [t for t, _ in corners], [v for _, v in corners], left=edges[0][1])

    waves = {"time": time, "v(refin)": wave(ref_rises, ref_rises + PERIOD / 2)}
    offsets = np.cumsum(widths)
    p0_rises = ref_rises + lag
    times = {key: p0_rises + offsets[k] for k, key in enumerate(lock.STATE_ORDER)}
    times[("p0", "rise")] = p0_rises
    for phase in ("p0", "p1", "p2"):
        waves[f"v({phase}b)"] = wave(times[(phase, "rise")], times[(phase, "fall")])
    return waves


# sums of tests/cases/lockload_extracted.spice, in fF
@pytest.mark.parametrize("node, femtofarads", [("xilo_n0", 1.2 + 3.0 + 0.5), ("xilo_n1", 0.5 + 0.2), ("xilo_n2", 1.5 + 0.25)])
def test_ring_loads_sum_ground_and_coupling_capacitors(node, femtofarads):
    assert lockload.ring_loads(EXTRACTED)[node] == pytest.approx(femtofarads * 1e-15, rel=1e-12)


@pytest.mark.parametrize("word, value", [("1.2f", 1.2e-15), ("3e-15", 3e-15), ("0.5fF", 0.5e-15), ("2.0E-16", 2e-16),
                                         ("250a", 250e-18), ("1meg", 1e6), ("2m", 2e-3), (".5p", 0.5e-12), ("7", 7.0)])
def test_spice_numbers(word, value):
    assert lockload.spice_number(word) == pytest.approx(value, rel=1e-12)


def test_a_value_that_is_no_number_fails():
    text = EXTRACTED.replace("Cw0 xilo_n0 vss 1.2f", "Cw0 xilo_n0 vss {cnode}")
    with pytest.raises(interval.BenchError, match="not a SPICE number"):
        lockload.ring_loads(text)


@pytest.mark.parametrize("name, message", [("lockload_no_core.spice", "no core"),
                                           ("lockload_schematic.spice", "schematic"),
                                           ("lockload_bare_node.spice", "xilo_n2")])
def test_netlists_without_an_extracted_load_fail(name, message):
    with pytest.raises(interval.BenchError, match=message):
        lockload.ring_loads((CASES / name).read_text())


def test_a_core_without_vss_fails():
    text = (CASES / "lockload_no_vss.spice").read_text()
    with pytest.raises(interval.BenchError, match="no vss port"):
        lockload.loaded_netlist(text, lockload.ring_loads(text))


def test_the_copy_adds_three_capacitors_inside_core_and_nothing_else():
    loads = lockload.ring_loads(EXTRACTED)
    copy = lockload.loaded_netlist(EXTRACTED, loads).splitlines()
    added = [line for line in copy if line.startswith(lockload.ADDED_PREFIX)]
    assert [line.split()[:3] for line in added] == [[f"cload_{node}", node, "vss"] for node in lockload.RING_NODES]
    assert [float(line.split()[3]) for line in added] == pytest.approx(list(loads.values()), rel=1e-8)
    core = copy.index(".subckt core ref ibias vbn p0 p1 p2 vdd")
    assert all(core < copy.index(line) < copy.index(".ends core") for line in added)
    kept = [line for line in copy if line not in added and line != "* twice the extracted ring-node load"]
    assert kept == EXTRACTED.splitlines()


def test_the_copy_doubles_each_ring_node_load():
    copy = lockload.loaded_netlist(EXTRACTED, lockload.ring_loads(EXTRACTED))
    for node, value in lockload.ring_loads(copy).items():
        assert value == pytest.approx(2 * lockload.ring_loads(EXTRACTED)[node], rel=1e-8)


def test_the_deck_is_the_lock_bench_on_the_given_files():
    deck = lockload.lock_deck(Path("/run/header.spice"), Path("/run/cells_loaded.spice")).splitlines()
    bench = lockload.BENCH.read_text().splitlines()
    assert deck[:3] == [lockload.TITLE, ".include /run/header.spice", ".include /run/cells_loaded.spice"]
    assert deck[deck.index(".control") + 1] == "set num_threads=1"
    assert bench[0] not in deck
    assert f".include {lockload.ROOT}/benches/ibias.inc" in deck
    body = [line for line in deck[3:] if line != "set num_threads=1"]
    assert body == [line.replace("$ROOT", str(lockload.ROOT)) for line in bench[1:]]


def run_through(monkeypatch, tmp_path, netlist, waves=None):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(interval, "run_deck", lambda deck: None)
    monkeypatch.setattr(lockload, "load", lambda path, names: waves)
    return lockload.main()


def test_main_prints_the_lock_figures(monkeypatch, tmp_path, capsys):
    widths = np.array([1.2, 1.3, 1.4, 1.3, 1.3, 1.5]) * 1e-9
    assert run_through(monkeypatch, tmp_path, CASES / "lockload_extracted.spice", ring_waves(widths)) == 0
    printed = capsys.readouterr().out
    assert "ring node xilo_n0: 4.700 fF extracted, 4.700 fF added" in printed
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["width_err_ns"]) == pytest.approx(1.5 - 8 / 6, abs=2e-3)
    assert float(figures["lag_mean_ns"]) == pytest.approx(4.3, abs=2e-3)
    assert (tmp_path / lockload.LOADED_NETLIST).is_file() and (tmp_path / lockload.DECK).is_file()


@pytest.mark.parametrize("name", ["lockload_schematic.spice", "lockload_bare_node.spice", "missing.spice"])
def test_main_fails_without_an_extracted_load(monkeypatch, tmp_path, capsys, name):
    assert run_through(monkeypatch, tmp_path, CASES / name) != 0
    assert "lock_load:" in capsys.readouterr().err
    assert not (tmp_path / lockload.DECK).exists()


def test_main_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    def failed(deck):
        raise interval.BenchError(f"{deck}: ngspice failed (exit 1)")

    monkeypatch.setattr(interval, "run_deck", failed)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "lockload_extracted.spice"))
    assert lockload.main() != 0
    assert "ngspice failed" in capsys.readouterr().err


def test_main_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert lockload.main() != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
