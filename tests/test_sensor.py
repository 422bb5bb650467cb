import dataclasses

import numpy as np
import pytest

from conftest import load_case, square
from tsense import interval, model, sensor
from tsense.measure import LSB_NS, MeasureError

CASE = load_case("sensor_frames.json")
DECK = model.SENSOR_DECK


def clock(time, delay, vdd, edge_ns=0.05):
    """8 ns square wave rising at delay, with the edges of conftest's square."""
    phase = np.mod(time - delay, 8.0)
    return vdd * (np.clip(phase / edge_ns, 0, 1) - np.clip((phase - 4.0) / edge_ns, 0, 1))


def frames_waves(case, frames=None):
    frames = case["frames"] if frames is None else frames
    vdd, lag = case["vdd"], case["lag_ns"]
    end = (frames[-1]["launch_cycle"] + 260) * 8.0
    time = np.arange(0.0, end, 0.02)
    waves = {"time": time * 1e-9}
    waves["v(refin)"] = clock(time, 0.0, vdd)
    waves["v(p0_s)"] = clock(time, lag, vdd)

    starts, stops, valids, codes = [], [], [], []
    for frame in frames:
        launch = frame["launch_cycle"] * 8.0
        starts.append(launch + case["start_delay_ns"])
        stops.append(launch + lag + (frame["code"] + 0.5 + frame["offset"]) * LSB_NS)
        if frame["reported"]:
            valids.append(launch + 243 * 8.0 + 0.5)
            codes.append(frame["code"])
    waves["v(start_d)"] = square(time, starts, 1900.0, vdd)
    waves["v(stop_s)"] = square(time, stops, 30.0, vdd)
    waves["v(valid)"] = square(time, valids, 8.0, 1.0)
    waves["v(ovf)"] = np.zeros_like(time)
    for bit in range(sensor.CODE_BITS):
        level = np.zeros_like(time)
        for valid, code in zip(valids, codes):
            level[time >= valid - 1.0] = (code >> bit) & 1
        waves[f"v(code_{bit})"] = level
    return waves


def reported_frames(case):
    return [frame for frame in case["frames"] if frame["reported"]]


def with_reported(case, flags):
    return [dict(frame, reported=flag) for frame, flag in zip(case["frames"], flags)]


# conversions

def test_codes_and_intervals_pair_up():
    found = sensor.reported(frames_waves(CASE), CASE["vdd"], CASE["primes"], least=2)
    assert [c.code for c in found] == [frame["code"] for frame in reported_frames(CASE)]
    assert [c.lag_ns for c in found] == pytest.approx([CASE["lag_ns"]] * 2, abs=1e-3)


def test_code_error_and_rate():
    found = sensor.reported(frames_waves(CASE), CASE["vdd"], CASE["primes"])
    error = max(abs(c.code + 0.5 - c.interval_ns / LSB_NS) for c in found)
    assert error == pytest.approx(CASE["code_err_lsb"], abs=2e-3)
    assert sensor.rate_ksps(found) == pytest.approx(CASE["rate_ksps"], rel=1e-4)


def test_each_code_meets_its_own_frame():
    # a STOP a whole frame late would pair a valid with the frame before it
    found = sensor.conversions(frames_waves(CASE), CASE["vdd"])
    launches = [frame["launch_cycle"] * 8.0 for frame in reported_frames(CASE)]
    assert [c.launch_ns for c in found] == pytest.approx(launches, abs=0.1)


def test_falling_edges_are_not_taken():
    # inverting the timing waves swaps rising for falling edges, which moves the launch and
    # STOP by whole half periods, so the codes must no longer pair with the intervals
    waves = frames_waves(CASE)
    timing = ("v(refin)", "v(start_d)", "v(stop_s)", "v(p0_s)")
    inverted = {name: (CASE["vdd"] - wave if name in timing else wave) for name, wave in waves.items()}
    try:
        found = sensor.conversions(inverted, CASE["vdd"])
    except MeasureError:
        return
    error = max(abs(c.code + 0.5 - c.interval_ns / LSB_NS) for c in found)
    assert error > 1.0


def test_ref_and_stop_exchanged_fail():
    waves = frames_waves(CASE)
    waves["v(refin)"], waves["v(stop_s)"] = waves["v(stop_s)"], waves["v(refin)"]
    with pytest.raises(MeasureError):
        sensor.conversions(waves, CASE["vdd"])


def test_missing_stop_fails():
    waves = frames_waves(CASE)
    waves["v(stop_s)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="STOP"):
        sensor.conversions(waves, CASE["vdd"])


def test_overflow_fails():
    waves = frames_waves(CASE)
    waves["v(ovf)"] = np.ones_like(waves["time"])
    with pytest.raises(MeasureError, match="overflow"):
        sensor.conversions(waves, CASE["vdd"])


def test_one_strobe_gives_no_rate():
    found = sensor.conversions(frames_waves(CASE), CASE["vdd"])
    with pytest.raises(MeasureError):
        sensor.rate_ksps(found[:1])


# priming frames

def test_valid_in_a_priming_frame_fails():
    waves = frames_waves(CASE, with_reported(CASE, [False, True, True, True]))
    with pytest.raises(MeasureError, match="priming frame"):
        sensor.reported(waves, CASE["vdd"], CASE["primes"])


def test_first_reported_frame_without_valid_fails():
    waves = frames_waves(CASE, with_reported(CASE, [False, False, False, True]))
    with pytest.raises(MeasureError, match="strobed no valid"):
        sensor.reported(waves, CASE["vdd"], CASE["primes"])


def test_later_frame_without_valid_fails():
    frames = CASE["frames"] + [dict(CASE["frames"][-1], launch_cycle=1001), dict(CASE["frames"][-1], launch_cycle=1249)]
    frames[3] = dict(frames[3], reported=False)
    with pytest.raises(MeasureError, match="not one"):
        sensor.reported(frames_waves(CASE, frames), CASE["vdd"], CASE["primes"])


def test_fewer_than_two_reported_conversions_fail():
    waves = frames_waves(CASE, CASE["frames"][:3])
    with pytest.raises(MeasureError, match="1 reported conversion"):
        sensor.reported(waves, CASE["vdd"], CASE["primes"], least=2)


def test_run_without_any_valid_fails():
    waves = frames_waves(CASE, with_reported(CASE, [False] * 4))
    with pytest.raises(MeasureError, match="no valid"):
        sensor.reported(waves, CASE["vdd"], CASE["primes"])


# deck timing and tolerances

def test_launches_follow_the_release():
    # rst_n released at 20 ns: edge 24 enters the synchroniser, aen rises at 40, the wake ends at
    # edge 203 + WAKE_CYCLES, run rises one edge later, and the frame resumes at cycle 243, so the
    # launch comes five edges after that
    wake = interval.rtl_parameter("WAKE_CYCLES")
    assert sensor.launches_after(20.05, 2) == [(1680.0 + 8 * (wake - 200), 3624.0 + 8 * (wake - 200)),
                                               (3664.0 + 8 * (wake - 200), 5608.0 + 8 * (wake - 200))]
    assert sensor.launches_after(7972.05, 1) == [(9632.0 + 8 * (wake - 200), 11576.0 + 8 * (wake - 200))]


def sensor_windows(text):
    release = [time for time, edge in sensor.source_steps(text, "vrst_n", 1.8) if edge == "rise"]
    assert len(release) == 1
    frames = sensor.launches_after(release[0], interval.prime_frames() + model.SENSOR_FRAMES + 1)
    reported = frames[interval.prime_frames():-1]
    return reported, frames[-1]


def test_model_sensor_deck_runs_fine_over_the_reported_frame():
    text = DECK.read_text()
    reported, _ = sensor_windows(text)
    sensor.check_schedule(text, [sensor.measured_window(*frame) for frame in reported], sensor.XTRTOL)


def test_model_sensor_deck_ends_after_the_reported_frame():
    text = DECK.read_text()
    reported, following = sensor_windows(text)
    _, end, _ = sensor.tolerance_schedule(text)
    assert reported[-1][1] + 2.0 < end < following[1]


@pytest.mark.parametrize("name, value, error", [
    ("max_step", "500p", "step limit"),
    ("coarse", "reltol=5e-3", "neither"),
    ("fine", "reltol=5e-4", "neither"),
    ("fine_before_ns", 700.0, "coarse in a measured frame"),
    ("fine_before_ns", 500.0, "fine outside"),
])
def test_model_sensor_deck_follows_the_interval_constants(monkeypatch, name, value, error):
    text = DECK.read_text()
    reported, _ = sensor_windows(text)
    monkeypatch.setattr(interval, "BENCH_STEP", dataclasses.replace(interval.BENCH_STEP, **{name: value}))
    with pytest.raises(MeasureError, match=error):
        sensor.check_schedule(text, [sensor.measured_window(*frame) for frame in reported], sensor.XTRTOL)


def test_reported_frames_run_at_the_decks_trtol():
    text = DECK.read_text().replace(f"set xtrtol={sensor.XTRTOL}\n", "")
    reported, _ = sensor_windows(text)
    with pytest.raises(MeasureError, match="xtrtol None"):
        sensor.check_schedule(text, [sensor.measured_window(*frame) for frame in reported], sensor.XTRTOL)


def test_model_bench_pieces_are_there_once():
    text = DECK.read_text()
    assert text.count(".include $ROOT/rtl/cosim.inc\n") == 1
    assert text.count(f"write {sensor.RAWFILE} ") == 1
    assert "$ROOT" in text


def test_deck_saves_what_the_script_reads():
    text = DECK.read_text()
    written = text.split(f"write {sensor.RAWFILE} ")[1].split("\n")[0].split()
    for node in sensor.NODES:
        assert node in written


SCHEDULE = """title
.tran 100p 100n 0 1n
.control
option reltol=1e-2
stop when time > 40n
run
delete all
option reltol=1e-3
resume
.endc
"""


def test_schedule_is_read_in_order():
    max_step, end, segments = sensor.tolerance_schedule(SCHEDULE)
    assert (max_step, end) == ("1n", 100.0)
    assert [(s.begin_ns, s.end_ns, s.options, s.xtrtol) for s in segments] == [
        (0.0, 40.0, "reltol=1e-2", None), (40.0, 100.0, "reltol=1e-3", None)]


def test_schedule_follows_xtrtol():
    text = SCHEDULE.replace("option reltol=1e-2", "set xtrtol=7\noption reltol=1e-2")
    _, _, segments = sensor.tolerance_schedule(text.replace("resume", "unset xtrtol\nresume"))
    assert [s.xtrtol for s in segments] == ["7", None]


@pytest.mark.parametrize("old, new, error", [
    (".tran 100p 100n 0 1n", ".tran 100p 100n", "step limit"),
    ("stop when time > 40n", "stop when v(stop_s) > 1", "unread stop"),
    ("option reltol=1e-2\n", "", "before any option"),
    ("resume\n", "", "short of"),
])
def test_unread_schedules_fail(old, new, error):
    with pytest.raises(MeasureError, match=error):
        sensor.tolerance_schedule(SCHEDULE.replace(old, new))


def test_spice_times():
    assert sensor.ns("8.03u") == pytest.approx(8030.0)
    assert sensor.ns("100p") == pytest.approx(0.1)
    assert sensor.ns("2e-9") == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        sensor.ns("soon")
