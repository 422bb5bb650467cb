import dataclasses

import numpy as np
import pytest

from conftest import load_case, square
from test_sensor import frames_waves
from tsense import interval, sensor
from tsense.measure import MeasureError, code_error_lsb

CASE = load_case("wake_frames.json")
DECK = interval.ROOT / "benches" / "sensor.sp"


def wake_waves(case, frames=None):
    waves = frames_waves(case, frames)
    time = waves["time"] * 1e9
    waves[sensor.EN] = square(time, [case["en_rise_ns"]], time[-1] + 10.0, case["vdd"])
    return waves


def with_reported(flags):
    return [dict(frame, reported=flag) for frame, flag in zip(CASE["frames"], flags)]


def set_code(waves, code, begin_ns, end_ns=np.inf):
    time = waves["time"] * 1e9
    inside = (time >= begin_ns) & (time < end_ns)
    for bit in range(sensor.CODE_BITS):
        waves[f"v(code_{bit})"][inside] = (code >> bit) & 1


def valid_ns(frame):
    return frame["launch_cycle"] * 8.0 + 1944.5


# figures

def test_first_report_against_the_fifth_frame():
    result = sensor.wake(wake_waves(CASE), CASE["vdd"], CASE["primes"])
    assert (result.first.code, result.steady.code) == (1129, 1130)
    assert result.wake_lsb == pytest.approx(CASE["wake_lsb"], abs=2e-3)
    assert result.wake_us == pytest.approx(CASE["wake_us"], rel=1e-4)


def test_en_is_read_at_its_pin():
    assert sensor.en_rise(wake_waves(CASE), CASE["vdd"]) == pytest.approx(CASE["en_rise_ns"], abs=0.05)


def test_vbn_is_read_at_the_rise():
    waves = wake_waves(CASE)
    waves[sensor.VBN] = np.where(waves["time"] * 1e9 < CASE["en_rise_ns"] + 5.0, 0.002, 0.9)
    assert sensor.wake(waves, CASE["vdd"], CASE["primes"]).vbn_mv == pytest.approx(2.0, abs=0.1)


# failures

def test_valid_in_a_priming_frame_after_the_wake_fails():
    waves = wake_waves(CASE, with_reported([False, True, True, True, True]))
    with pytest.raises(MeasureError, match="priming frame"):
        sensor.wake(waves, CASE["vdd"], CASE["primes"])


def test_valid_while_en_is_low_fails():
    frames = [dict(CASE["frames"][0], launch_cycle=-240, reported=True)] + CASE["frames"]
    with pytest.raises(MeasureError, match="en was low"):
        sensor.wake(wake_waves(CASE, frames), CASE["vdd"], CASE["primes"])


def test_code_loaded_in_the_wake_fails():
    waves = wake_waves(CASE)
    set_code(waves, 1126, CASE["en_rise_ns"] + 16.0, valid_ns(CASE["frames"][2]) - 1.0)
    with pytest.raises(MeasureError, match="code reads 1126"):
        sensor.wake(waves, CASE["vdd"], CASE["primes"])


def test_code_loaded_in_a_priming_frame_fails():
    waves = wake_waves(CASE)
    set_code(waves, 1126, valid_ns(CASE["frames"][1]), valid_ns(CASE["frames"][2]) - 1.0)
    with pytest.raises(MeasureError, match="code reads 1126"):
        sensor.wake(waves, CASE["vdd"], CASE["primes"])


def test_en_that_never_rises_fails():
    waves = wake_waves(CASE)
    waves[sensor.EN] = np.zeros_like(waves[sensor.EN])
    with pytest.raises(MeasureError, match="rise once"):
        sensor.wake(waves, CASE["vdd"], CASE["primes"])


def test_en_that_starts_high_fails():
    waves = wake_waves(CASE)
    waves[sensor.EN] = np.full_like(waves[sensor.EN], CASE["vdd"])
    with pytest.raises(MeasureError, match="start low"):
        sensor.wake(waves, CASE["vdd"], CASE["primes"])


def test_run_short_of_the_fifth_frame_fails():
    waves = wake_waves(CASE, CASE["frames"][:-1])
    with pytest.raises(MeasureError, match="2 reported conversion"):
        sensor.wake(waves, CASE["vdd"], CASE["primes"])


def test_priming_that_reaches_the_fifth_frame_fails():
    with pytest.raises(MeasureError, match="no reported frame"):
        sensor.wake(wake_waves(CASE), CASE["vdd"], 5)


# deck timing and tolerances

def deck_frames(text):
    release = [time for time, edge in sensor.source_steps(text, "vrst_n", 1.8) if edge == "rise"]
    steps = sensor.source_steps(text, "ven", 1.8)
    assert len(release) == 1 and [edge for _, edge in steps] == ["rise"]
    return release[0], steps[0][0], sensor.launches_after(steps[0][0], sensor.STEADY_FRAME + 1)


def test_en_rises_after_the_release_clear_of_ref_edges():
    release, rise, _ = deck_frames(DECK.read_text())
    assert release < rise
    # clear of the REF edges, so the synchroniser sees the step one cycle after it
    assert 1.0 < rise % 8.0 < 7.0


def test_wake_deck_runs_fine_over_the_measured_frames():
    text = DECK.read_text()
    _, _, after = deck_frames(text)
    measured = [after[interval.prime_frames()], after[sensor.STEADY_FRAME - 1]]
    sensor.check_schedule(text, [sensor.measured_window(*frame) for frame in measured], sensor.XTRTOL)


def test_wake_deck_ends_after_the_fifth_frame():
    text = DECK.read_text()
    _, _, after = deck_frames(text)
    _, end, _ = sensor.tolerance_schedule(text)
    assert after[sensor.STEADY_FRAME - 1][1] + 2.0 < end < after[sensor.STEADY_FRAME][1]


@pytest.mark.parametrize("name, value", [
    ("max_step", "2n"), ("coarse", "reltol=2e-2"), ("fine", "reltol=1e-4"), ("fine_before_ns", 300.0),
])
def test_wake_deck_follows_the_interval_constants(monkeypatch, name, value):
    text = DECK.read_text()
    _, _, after = deck_frames(text)
    measured = [after[interval.prime_frames()], after[sensor.STEADY_FRAME - 1]]
    monkeypatch.setattr(interval, "BENCH_STEP", dataclasses.replace(interval.BENCH_STEP, **{name: value}))
    with pytest.raises(MeasureError):
        sensor.check_schedule(text, [sensor.measured_window(*frame) for frame in measured], sensor.XTRTOL)


def test_wake_deck_saves_what_the_script_reads():
    text = DECK.read_text()
    assert text.count(f"write {sensor.RAWFILE} ") == 1
    written = text.split(f"write {sensor.RAWFILE} ")[1].split("\n")[0].split()
    assert all(node in written for node in sensor.NODES + [sensor.EN, "i(vdd)"])


def test_wake_deck_runs_at_its_own_trtol():
    text = DECK.read_text()
    _, _, after = deck_frames(text)
    measured = [after[interval.prime_frames()], after[sensor.STEADY_FRAME - 1]]
    with pytest.raises(MeasureError, match="xtrtol"):
        sensor.check_schedule(text.replace(f"set xtrtol={sensor.XTRTOL}\n", ""),
                              [sensor.measured_window(*frame) for frame in measured], sensor.XTRTOL)


def test_function_figures_come_from_the_measured_frames():
    result = sensor.wake(wake_waves(CASE), CASE["vdd"], CASE["primes"])
    measured = result.measured
    assert [c.code for c in measured] == [1129, 1130]
    assert code_error_lsb([c.code for c in measured], [c.interval_ns for c in measured]) == pytest.approx(0.2, abs=2e-3)
    assert sensor.rate_ksps(result.after) == pytest.approx(1e6 / sensor.FRAME_NS, rel=1e-4)
