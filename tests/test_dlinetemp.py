import numpy as np
import pytest
from conftest import square

from tsense import dlinetemp
from tsense.measure import MeasureError

TIME_NS = np.arange(0, 2000, 0.5)
START_NS = 50.0
# edges span several samples, so the interpolated crossings are exact
EDGE_NS = 2.0


def waves(delay, vdd=1.8, stop_rises=None):
    """START at 50 ns and STOP delay later, with times in seconds as the rawfile gives them."""
    stop_rises = [START_NS + delay] if stop_rises is None else stop_rises
    return {
        "time": TIME_NS * 1e-9,
        "v(start_source)": square(TIME_NS, [START_NS], 1900, vdd, EDGE_NS),
        "v(stop)": square(TIME_NS, stop_rises, 20, vdd, EDGE_NS),
    }


def line(temperature):
    return 1160.0 - 4.0 * temperature


# measuring one run
def test_delay_known_answer():
    assert dlinetemp.delay_ns(waves(1055.25), 1.8) == pytest.approx(1055.25, abs=1e-6)


def test_stop_before_start_is_skipped():
    assert dlinetemp.delay_ns(waves(0, stop_rises=[10.0, 850.0]), 1.8) == pytest.approx(800.0, abs=1e-6)


def test_threshold_follows_the_supply():
    # at 1.2 V a 1.8 V threshold is never reached
    assert dlinetemp.delay_ns(waves(700.0, vdd=1.2), 1.2) == pytest.approx(700.0, abs=1e-6)
    with pytest.raises(MeasureError):
        dlinetemp.delay_ns(waves(700.0, vdd=1.2), 3.6)


def test_no_start_fails():
    found = waves(800.0)
    found["v(start_source)"] = np.zeros_like(TIME_NS)
    with pytest.raises(MeasureError, match="START never rises"):
        dlinetemp.delay_ns(found, 1.8)


def test_no_stop_fails():
    with pytest.raises(MeasureError, match="STOP never rises"):
        dlinetemp.delay_ns(waves(0, stop_rises=[]), 1.8)


def test_stop_only_before_start_fails():
    with pytest.raises(MeasureError, match="STOP never rises after START"):
        dlinetemp.delay_ns(waves(0, stop_rises=[20.0]), 1.8)


# the whole post script
def fake_load(delays):
    def load(path, names):
        temperature = int(path.stem.removeprefix("dline_temp_"))
        return delays(temperature)
    return load


def test_main_prints_delays_and_span(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dlinetemp, "load", fake_load(lambda temperature: waves(line(temperature))))
    assert dlinetemp.main([]) == 0
    printed = dict(entry.split(" = ") for entry in capsys.readouterr().out.splitlines())
    assert list(printed) == ["d_m20_ns", "d_0_ns", "d_27_ns", "d_45_ns", "d_90_ns", "d_100_ns", "span_ns"]
    assert float(printed["d_m20_ns"]) == pytest.approx(1240.0)
    assert float(printed["d_27_ns"]) == pytest.approx(1052.0)
    assert float(printed["span_ns"]) == pytest.approx(360.0)


def test_main_fails_when_one_run_has_no_stop(monkeypatch, tmp_path, capsys):
    def delays(temperature):
        return waves(0, stop_rises=[]) if temperature == 45 else waves(line(temperature))

    monkeypatch.setattr(dlinetemp, "load", fake_load(delays))
    assert dlinetemp.main([str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "dline_temp_45.raw" in captured.err and "STOP never rises" in captured.err


def test_missing_rawfile_fails(tmp_path, capsys):
    assert dlinetemp.main([str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "dline_temp_-20.raw: rawfile is missing" in captured.err
