from pathlib import Path

import pytest

from tsense import interval, tdl
from tsense.measure import LSB_NS

TEMPS = (-20.0, 0.0, 45.0, 90.0, 100.0)


def results(captures):
    # a line of 1500 - 4 T + 0.0001 T (T - 90) ns, and a lag of 4 ns with a bow of -0.1 ns at 45 C
    lags = {-20.0: 4.0, 0.0: 4.0, 45.0: 3.9, 90.0: 4.0, 100.0: 4.0}
    return [interval.Interval(temp, 1.8, 1500.0 - 4.0 * temp + 1e-4 * temp * (temp - 90), lags[temp], capture)
            for temp, capture in zip(TEMPS, captures)]


@pytest.mark.parametrize("captures", [
    [(4.2, 4.3), (4.1, 4.2), (2.5, 4.0), (4.0, 6.9), (4.0, 4.1)],
    [(4.0, 4.1), (4.0, 6.9), (2.5, 4.0), (4.1, 4.2), (4.2, 4.3)],
])
def test_capture_range_over_every_run(captures):
    found = tdl.figures(results(captures))
    assert found["capture_min_ns"] == 2.5
    assert found["capture_max_ns"] == 6.9


def test_interval_figures():
    found = tdl.figures(results([(4.0, 4.0)] * 5))
    assert found["span_ns"] == pytest.approx(-360.0)
    assert found["res_c_per_lsb"] == pytest.approx(LSB_NS / 4.0)
    assert found["line_bow_ns"] == pytest.approx(-0.2025)
    assert found["lag_bow_ns"] == pytest.approx(-0.1)
    # worst deviation of Tm is the line's +0.22 ns at -20 C, over a span of -480.12 ns
    assert found["nl_pct"] == pytest.approx(0.045822, abs=1e-6)


def test_core_source_tells_schematic_from_extracted():
    schematic = "* core\n.subckt core ref ibias vbn p0 p1 p2 vdd vss\n.ends core\n"
    extracted = "* core\n* core, extracted by Magic\n.subckt core ref ibias vbn p0 p1 p2 vdd vss\n.ends\n"
    assert interval.core_source(schematic) == "schematic"
    assert interval.core_source(extracted) == "extracted"


def test_a_netlist_without_core_fails():
    with pytest.raises(interval.BenchError):
        interval.core_source("* dline\n.subckt dline in out rst vbn vdd vss\n.ends\n")


def test_the_sensor_configuration_is_read_for_the_core_layout(tmp_path):
    config = tmp_path / "sensor.toml"
    config.write_text('[library]\ncells = ["core"]\n')
    assert not interval.core_is_drawn(config)
    config.write_text('[[cell]]\nname = "core"\nlayout = "build/gds/core.gds"\n')
    assert interval.core_is_drawn(config)


def test_main_reads_the_netlist_once_and_passes_it_down(monkeypatch, tmp_path, capsys):
    netlist = Path(__file__).parent / "cases" / "lockload_extracted.spice"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    seen = []

    def run(folder, name, temp, vdd, edge_k, given=None, primes=0):
        seen.append((given, primes))
        return results([(4.0, 4.0)] * 5)[TEMPS.index(temp)]

    monkeypatch.setattr(interval, "run", run)
    tdl.main()
    assert seen == [(netlist, interval.prime_frames())] * len(TEMPS)
    assert "core netlist: extracted" in capsys.readouterr().out


def test_every_run_measures_a_reported_conversion(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(Path(__file__).parent / "cases" / "lockload_extracted.spice"))
    monkeypatch.setattr(interval, "prime_frames", lambda: 3)
    seen = []

    def run(folder, name, temp, vdd, edge_k, given=None, primes=0):
        seen.append(primes)
        return results([(4.0, 4.0)] * 5)[TEMPS.index(temp)]

    monkeypatch.setattr(interval, "run", run)
    tdl.main()
    assert seen == [3] * len(TEMPS)
