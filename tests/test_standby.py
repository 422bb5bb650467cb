import numpy as np
import pytest

from conftest import square
from tsense import standby
from tsense.measure import MeasureError

VDD = 1.8


def standby_waves(logic_ua_running=6.0):
    time = np.arange(0.0, 700.05, 0.05)
    logic = np.where(time >= 505.0, logic_ua_running * 1e-6, 2e-9)
    return {
        "time": time * 1e-9,
        standby.ANALOG: np.full_like(time, -4e-9),
        standby.LOGIC: -logic,
        standby.ENABLE: np.zeros_like(time),
        standby.CLOCK: np.zeros_like(time),
    }


def analog_waves(analog_na=4.0, pin_v=0.08):
    time = np.arange(0.0, 700.05, 0.05)
    return {
        "time": time * 1e-9,
        standby.SUPPLY: -np.where(time < 300.0, 10e-6, analog_na * 1e-9),
        standby.PIN: np.where(time < 301.0, pin_v, 0.0),
        standby.ENABLE: np.zeros_like(time),
    }


def test_whole_ip_figures():
    found = standby.figures(standby_waves(), VDD)
    assert found["ref_stopped_uw"] == pytest.approx(6e-9 * VDD * 1e6, rel=1e-3)
    assert found["ref_running_uw"] == pytest.approx((4e-9 + 6e-6) * VDD * 1e6, rel=1e-3)


def test_analog_figures():
    found = standby.analog_figures(analog_waves(), VDD)
    assert found["analog_na"] == pytest.approx(4.0, rel=1e-3)
    assert found["pin_v"] == pytest.approx(0.08)


def test_source_on_is_left_out_of_the_standby_current():
    assert standby.analog_figures(analog_waves(analog_na=50.0), VDD)["analog_na"] == pytest.approx(50.0, rel=1e-3)


def test_pin_is_read_while_the_source_is_on():
    waves = analog_waves()
    time = waves["time"] * 1e9
    waves[standby.PIN] = np.where((time > 200.0) & (time < 210.0), 1.4, waves[standby.PIN])
    assert standby.analog_figures(waves, VDD)["pin_v"] == pytest.approx(1.4)


def test_aen_rising_fails():
    waves = standby_waves()
    waves[standby.ENABLE] = square(waves["time"] * 1e9, [300.0], 50.0, VDD)
    with pytest.raises(MeasureError, match="aen rose"):
        standby.figures(waves, VDD)


def test_short_run_fails():
    waves = {name: wave[:12000] for name, wave in standby_waves().items()}
    with pytest.raises(MeasureError, match="before its last window"):
        standby.figures(waves, VDD)
    waves = {name: wave[:12000] for name, wave in analog_waves().items()}
    with pytest.raises(MeasureError, match="before its last window"):
        standby.analog_figures(waves, VDD)
