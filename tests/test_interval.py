import numpy as np
import pytest

from conftest import load_case, square
from tsense import interval
from tsense.measure import LSB_NS

CASE = load_case("tdl_run.json")


def tdl_waves(case, drift_ns_per_cycle=0.0):
    vdd, lag = case["vdd"], case["lag_ns"]
    launch = interval.LAUNCH_CYCLE * 8.0
    stop = launch + case["delay_ns"]
    time = np.arange(0.0, stop + 20, 0.02)
    cycles = np.arange(0, int(time[-1] / 8) + 1) * 8.0
    p0 = cycles + lag + drift_ns_per_cycle * np.arange(cycles.size)
    return {
        "time": time * 1e-9,
        "v(refin)": square(time, cycles, 4.0, vdd),
        "v(ref_clk)": square(time, cycles + case["clock_delay_ns"], 4.0, vdd),
        "v(p0_s)": square(time, p0, 4.0, vdd),
        "v(p1_s)": square(time, p0 + 4 * LSB_NS - 8.0, 4.0, vdd),
        "v(p2_s)": square(time, p0 + 2 * LSB_NS, 4.0, vdd),
        "v(stop_s)": square(time, [stop], 10.0, vdd),
    }


def test_delay_lag_and_capture():
    result = interval.measure_waves(tdl_waves(CASE), 27.0, CASE["vdd"], CASE["edge_k"])
    assert result.delay_ns == pytest.approx(CASE["delay_ns"], abs=1e-3)
    assert result.lag_ns == pytest.approx(CASE["lag_ns"], abs=1e-3)
    assert result.interval_ns == pytest.approx(CASE["delay_ns"] - CASE["lag_ns"], abs=2e-3)
    assert result.capture_ns == pytest.approx((CASE["capture_ns"], CASE["capture_ns"]), abs=1e-3)


@pytest.mark.parametrize("edge_k, after", [(0, 1.9), (3, 5.9), (5, 8.5667 - 8 + 8)])
def test_each_ring_edge_is_its_own(edge_k, after):
    result = interval.measure_waves(tdl_waves(CASE), 27.0, CASE["vdd"], edge_k)
    assert result.capture_ns[0] == pytest.approx(after % 8.0, abs=1e-3)


def test_unlocked_ring_fails():
    with pytest.raises(interval.BenchError, match="not locked"):
        interval.measure_waves(tdl_waves(CASE, drift_ns_per_cycle=0.3), 27.0, CASE["vdd"], 0)


def test_missing_stop_fails():
    waves = tdl_waves(CASE)
    waves["v(stop_s)"] = np.zeros_like(waves["time"])
    with pytest.raises(interval.BenchError, match="STOP"):
        interval.measure_waves(waves, 27.0, CASE["vdd"], 0)


def test_falling_stop_is_not_taken():
    waves = tdl_waves(CASE)
    waves["v(stop_s)"] = CASE["vdd"] - waves["v(stop_s)"]
    result = interval.measure_waves(waves, 27.0, CASE["vdd"], 0)
    assert result.delay_ns == pytest.approx(CASE["delay_ns"] + 10.0, abs=1e-3)


def test_unfilled_template_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(interval.BenchError, match="SIGNOFF_HEADER"):
        interval.write_deck(tmp_path, "x", 27.0, 1.8)


def test_the_netlist_passed_in_is_the_one_included(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/other.spice")
    deck = interval.write_deck(tmp_path, "x", 27.0, 1.8, tmp_path / "cells.spice").read_text()
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert "other.spice" not in deck


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(interval.BenchError, match="SIGNOFF_NETLIST"):
        interval.write_deck(tmp_path, "x", 27.0, 1.8)


def test_primed_launches_are_a_frame_apart():
    launches = interval.launches_ns(2)
    assert len(launches) == 3
    assert np.diff(launches) == pytest.approx([interval.FRAME_CYCLES * 8.0] * 2)
    assert interval.launches_ns(0) == [interval.LAUNCH_CYCLE * 8.0 + interval.LAUNCH_DELAY_NS]


def test_primed_line_is_reset_at_the_logic_cycles():
    start, reset = interval.source_waves(1.8, 2)
    launches = interval.launches_ns(2)
    fall = launches[0] + interval.RESET_CYCLE * 8.0
    assert f"{fall:.4f}n 1.8 {fall + interval.EDGE_NS:.4f}n 0" in start
    assert f"{fall:.4f}n 0 {fall + interval.EDGE_NS:.4f}n 1.8" in reset
    levels = [float(word) for word in start.split()[1::2]]
    rises = sum(1 for low, high in zip(levels, levels[1:]) if high > low)
    assert rises == len(launches)


def test_priming_frames_run_coarse_and_the_measured_one_fine(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    deck = interval.write_deck(tmp_path, "x", 27.0, 1.8, primes=2).read_text()
    launch = interval.launches_ns(2)[-1]
    lines = deck.splitlines()
    step = interval.BENCH_STEP
    coarse = lines.index(f"option {step.coarse}")
    fine = lines.index(f"option {step.fine}")
    assert coarse < lines.index(f"stop when time > {launch - step.fine_before_ns:g}n") < fine
    assert fine < lines.index(f"stop when time > {launch:g}n")
    assert f".tran 100p {launch + interval.WINDOW_NS:g}n 0 {step.max_step}" in deck


def test_unprimed_run_is_fine_throughout(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    deck = interval.write_deck(tmp_path, "x", 27.0, 1.8).read_text()
    assert f"option {interval.BENCH_STEP.coarse}" not in deck


@pytest.mark.parametrize("text, error", [
    ("module m #(parameter int K_EDGE = 0) ();", "0 PRIME_FRAMES"),
    ("parameter int PRIME_FRAMES = 2,\nparameter int PRIME_FRAMES = 3", "2 PRIME_FRAMES"),
    ("parameter int PRIME_FRAMES = -1", "not a count"),
])
def test_priming_frames_come_from_the_rtl(tmp_path, monkeypatch, text, error):
    rtl = tmp_path / "tsense_ctrl.sv"
    rtl.write_text(text)
    monkeypatch.setattr(interval, "RTL", rtl)
    with pytest.raises(interval.BenchError, match=error):
        interval.prime_frames()


def test_priming_frames_of_the_logic():
    assert interval.prime_frames() == 2
