import csv

import numpy as np
import pytest
from conftest import CASES, load_case

from tsense import measure, model, sweep
from tsense.measure import LSB_NS, MeasureError

FIT = load_case("model_fit_points.json")


def fitted():
    return model.fit(FIT["temps"], FIT["delay_ns"], FIT["first_delay_ns"], FIT["lag_ns"], FIT["widths_ns"])


def reading(temp, frame, code, tm_lsb):
    return model.Reading(temp, frame, code, tm_lsb * LSB_NS)


# fit

def test_fit_recovers_the_typed_cubics():
    params = fitted()
    assert params.delay == pytest.approx(FIT["delay_c"], rel=1e-6, abs=1e-9)
    assert params.first_delay == pytest.approx(FIT["first_delay_c"], rel=1e-6, abs=1e-9)
    assert params.lag == pytest.approx(FIT["lag_c"], rel=1e-6, abs=1e-9)


def test_fit_is_least_squares_through_five_points():
    # a bump at 45 C only: no cubic passes through it, and the fit spreads it
    delays = np.array(FIT["delay_ns"]) + np.array([0, 0, 1.0, 0, 0])
    params = model.fit(FIT["temps"], delays, FIT["first_delay_ns"], FIT["lag_ns"], FIT["widths_ns"])
    residuals = [model.cubic(params.delay, t) - d for t, d in zip(FIT["temps"], delays)]
    assert abs(sum(residuals)) < 1e-6
    assert max(map(abs, residuals)) < 1.0


def test_widths_are_the_mean_scaled_to_one_period():
    params = fitted()
    mean = np.mean(FIT["widths_ns"], axis=0)
    assert sum(params.widths) == pytest.approx(8.0, abs=1e-12)
    assert params.widths == pytest.approx(list(mean * 8.0 / mean.sum()))


def test_widths_far_from_one_period_mean_no_lock():
    with pytest.raises(MeasureError, match="not locked"):
        model.normalised_widths([1.4] * 6)


def test_a_fit_needs_distinct_finite_points():
    with pytest.raises(MeasureError):
        model.fit_cubic([0, 0, 45, 90, 100], [1, 2, 3, 4, 5])
    with pytest.raises(MeasureError):
        model.fit_cubic([-20, 0, 45, 90, 100], [1, 2, np.nan, 4, 5])
    with pytest.raises(MeasureError):
        model.fit_cubic([0, 45, 90], [1, 2, 3])


# parameter file

def test_parameter_file_round_trip(tmp_path):
    params = fitted()
    path = tmp_path / "fit.params"
    model.write_params(path, params, ["written by a test", "corner tt"])
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# written by a test", "# corner tt"]
    assert [line.split()[0] for line in lines[2:]] == model.PARAM_NAMES
    again = model.read_params(path)
    assert again.delay == pytest.approx(params.delay, rel=1e-11)
    assert again.first_delay == pytest.approx(params.first_delay, rel=1e-11)
    assert again.lag == pytest.approx(params.lag, rel=1e-11)
    assert sum(again.widths) == pytest.approx(8.0, abs=1e-9)


def test_typed_parameter_file_reads():
    params = model.read_params(CASES / "model_good.params")
    assert params.delay[0] == 1056.9
    assert params.widths[-1] == 1.59


@pytest.mark.parametrize("name, message", [
    ("model_swapped.params", "order"),
    ("model_not_a_number.params", "not a number"),
    ("model_widths_sum.params", "sum"),
    ("model_missing_line.params", "order"),
    ("model_extra_word.params", "name value"),
    ("no_such.params", "missing"),
])
def test_a_bad_parameter_file_is_refused(name, message):
    with pytest.raises(MeasureError, match=message):
        model.read_params(CASES / name)


# model output, pairing and the figure

def test_model_output_is_read():
    found = model.parse_model_output((CASES / "model_codes_output.txt").read_text())
    assert [(r.frame, r.code) for r in found] == [(1, 788), (2, 788)]
    assert found[0].tm_ns == pytest.approx(1051.4)


def test_model_output_must_finish_without_overflow():
    text = (CASES / "model_codes_output.txt").read_text()
    with pytest.raises(MeasureError, match="model done"):
        model.parse_model_output(text.replace("model done", ""))
    with pytest.raises(MeasureError, match="overflow"):
        model.parse_model_output(text.replace("frame=2 code=788 ovf=0", "frame=2 code=0 ovf=1"))


def test_codes_pair_frame_by_frame():
    transistor = [reading(27, 1, 788, 788.3), reading(27, 2, 795, 795.1)]
    modelled = [reading(27, 2, 789, 789.2), reading(27, 1, 789, 789.2), reading(27, 3, 789, 789.2)]
    pairs = model.pair(transistor, modelled)
    assert [(t.frame, m.frame) for t, m in pairs] == [(1, 1), (2, 2)]
    assert model.code_error_lsb(pairs) == 6


def test_a_frame_without_its_model_code_fails():
    with pytest.raises(MeasureError, match="frame 2"):
        model.pair([reading(27, 1, 788, 788.3), reading(27, 2, 788, 788.3)], [reading(27, 1, 788, 788.2)])
    with pytest.raises(MeasureError):
        model.code_error_lsb([])


def test_comparison_file_round_trip(tmp_path):
    pairs = [(reading(-20, 1, 1001, 1001.4), reading(-20, 1, 1000, 1000.9))]
    path = tmp_path / model.COMPARISON_FILE
    model.write_comparison(path, pairs)
    again = model.read_comparison(path)
    assert model.code_error_lsb(again) == 1
    assert "-20.0     1       1001   1000    -1" in "\n".join(model.table_lines(again))


# the bench's sensor deck

def test_sensor_deck_holds_signoff_files_and_its_temperature(tmp_path, monkeypatch):
    program = tmp_path / "tsense_ctrl.vvp"
    program.write_text("")
    monkeypatch.setattr(model, "VVP", program)
    deck = model.sensor_deck(tmp_path, "sensor_-20", -20.0, 1.78, tmp_path / "header.spice", tmp_path / "cells.spice")
    text = deck.read_text()
    assert text.startswith("* nelta-ilo model bench")
    assert f".include {tmp_path / 'header.spice'}\n.include {tmp_path / 'cells.spice'}\n.temp -20\n" in text
    assert 'sim_args=["./cosim_ctrl.vvp"]' in text
    assert "$ROOT" not in text and ".include" not in text.split("xtop")[1]
    assert "\nwrite sensor_-20.raw " in text
    assert (tmp_path / "cosim_ctrl.vvp").resolve() == program.resolve()


def test_sensor_deck_needs_the_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "VVP", tmp_path / "missing.vvp")
    with pytest.raises(model.BenchError, match="make rtl"):
        model.sensor_deck(tmp_path, "s", 27.0, 1.8, tmp_path / "h", tmp_path / "n")


# sweep rows

def read_rows(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_a_failed_run_is_a_row_with_its_reason(tmp_path):
    # two runs: -20 C has no rawfile, and 0 C has no run folder at all
    run = tmp_path / "spec" / "sensor" / "tt_temp_-20"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* run at tt, 1.8 V, -20 C\n.temp -20\n.param vdd=1.8\n")
    rows = sweep.sensor_rows("tt", tmp_path, [-20, 0])
    assert [row.temp for row in rows] == [-20.0, 0.0]
    assert "rawfile is missing" in rows[0].status
    assert "no run folder" in rows[1].status

    path = tmp_path / "sweep.csv"
    sweep.write_csv(path, sweep.trim(rows), ["written by a test"])
    assert path.read_text().startswith("# written by a test\n")
    found = read_rows(path)
    assert [row["temp_c"] for row in found] == ["-20", "0"]
    assert all(row["status"].startswith("failed: ") and row["code"] == "" for row in found)


def test_trim_through_0_and_90_per_frame():
    rows = [sweep.Row("tt", temp, 1, code, code + 0.5) for temp, code in ((0.0, 800), (45.0, 861), (90.0, 920))]
    rows.append(sweep.failure("tt", 100, "STOP never rose"))
    rows = sweep.trim(rows)
    assert rows[1].trimmed == pytest.approx(45.75)
    assert rows[1].error == pytest.approx(0.75)
    assert rows[0].error == 0 and rows[2].error == pytest.approx(0)
    assert rows[3].trimmed is None and rows[3].status == "failed: STOP never rose"


def test_rows_without_a_trim_point_say_so():
    rows = sweep.trim([sweep.Row("ss", 10.0, 1, 850, 850.5), sweep.Row("ss", 90.0, 1, 800, 800.5)])
    assert all(row.status.startswith("untrimmed") and row.trimmed is None for row in rows)


def test_missing_parameter_file_fails_every_model_row(tmp_path):
    rows = sweep.model_rows("ff", tmp_path / "ff.params", tmp_path / "model_codes.vvp", tmp_path)
    assert len(rows) == len(sweep.MODEL_TEMPS)
    assert all("parameter file is missing" in row.status for row in rows)


def test_a_missing_conversion_fails_the_bench(tmp_path, monkeypatch):
    # the deck ends after the first reported frame, so two strobes mean the run went on too long
    monkeypatch.setattr(model.interval, "run_deck", lambda deck: None)
    monkeypatch.setattr(model, "sensor_deck", lambda *args: tmp_path / "sensor_+27.sp")
    monkeypatch.setattr(model.raw, "load", lambda path, names: {})
    conversions = [model.sensor.Conversion(4040.0, 5097.0, 4.8, 789, 5984.0),
                   model.sensor.Conversion(6024.0, 7081.0, 4.8, 789, 7968.0)]
    monkeypatch.setattr(model.sensor, "reported", lambda waves, vdd, primes: conversions)
    with pytest.raises(model.BenchError, match="2 of 1 conversions"):
        model.sensor_run(tmp_path, 27.0, 1.8, tmp_path / "h", tmp_path / "n")


def test_the_model_sensor_deck_ends_after_the_first_reported_frame(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "VVP", tmp_path / "ctrl.vvp")
    (tmp_path / "ctrl.vvp").write_text("")
    deck = model.sensor_deck(tmp_path, "s", 27.0, 1.8, "/h.spice", "/n.spice").read_text()
    _, end, _ = model.sensor.tolerance_schedule(deck)
    # a release at 20 ns launches at 72 ns, later by the wake and the edge on which aen rises
    first_launch = 72.0 + (model.interval.rtl_parameter("WAKE_CYCLES") + 1) * 8.0
    first_valid = first_launch + (model.interval.prime_frames() + 1) * model.sensor.FRAME_NS - 40.0
    assert first_valid < end < first_valid + model.sensor.FRAME_NS


def test_linearity_of_later_and_first_conversions():
    from tsense import interval
    temps = FIT["temps"]
    results = [interval.Interval(t, 1.8, d, l, (4.5, 4.6), None, d1)
               for t, d, d1, l in zip(temps, FIT["delay_ns"], FIT["first_delay_ns"], FIT["lag_ns"])]
    found = model.linearity(results)
    later = [d - l for d, l in zip(FIT["delay_ns"], FIT["lag_ns"])]
    assert found["later_nl_pct"] == pytest.approx(measure.nonlinearity_pct(temps, later))
    # D - D1 = 8 - 0.02 T, largest at -20 C
    assert found["first_offset_ns"] == pytest.approx(8.4)
    assert found["first_nl_pct"] != pytest.approx(found["later_nl_pct"])
