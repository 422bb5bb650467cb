import pytest

from conftest import load_case
from tsense import measure

CURVES = load_case("delay_curves.json")
TEMPS = CURVES["temps"]


@pytest.mark.parametrize("name", ["convex", "concave"])
def test_curve_figures(name):
    curve = CURVES[name]
    values = curve["values"]
    assert measure.bow(TEMPS, values) == pytest.approx(curve["bow"], abs=1e-6)
    assert measure.worst_deviation(TEMPS, values) == pytest.approx(curve["worst"], abs=1e-6)
    assert measure.nonlinearity_pct(TEMPS, values) == pytest.approx(curve["nonlinearity_pct"], abs=1e-5)
    assert measure.temperature_error_c(TEMPS, values) == pytest.approx(curve["temperature_error_c"], abs=1e-6)
    assert measure.resolution_c_per_lsb(TEMPS, values) == pytest.approx(curve["resolution_c_per_lsb"], abs=1e-5)
    assert measure.trim_span(TEMPS, values) == pytest.approx(curve["trim_span"], abs=1e-9)
    assert measure.one_sign(TEMPS, values)


def test_bow_sign_follows_curvature():
    assert measure.bow(TEMPS, CURVES["convex"]["values"]) < 0 < measure.bow(TEMPS, CURVES["concave"]["values"])


def test_s_shape_is_not_one_sign():
    assert measure.one_sign(TEMPS, CURVES["s_shaped"]["values"]) is CURVES["s_shaped"]["one_sign"]


def test_order_of_temperatures_does_not_matter():
    values = CURVES["convex"]["values"]
    assert measure.nonlinearity_pct(TEMPS[::-1], values[::-1]) == pytest.approx(
        CURVES["convex"]["nonlinearity_pct"], abs=1e-5
    )


def test_compensation_ratio():
    case = CURVES["compensated"]
    assert measure.compensation_pct(TEMPS, case["interval"], case["line"]) == pytest.approx(
        case["compensation_pct"], abs=1e-3
    )


def test_compensation_catches_a_swapped_lag_sign():
    case = CURVES["compensated"]
    wrong = [line + lag for line, lag in zip(case["line"], case["lag"])]
    assert measure.compensation_pct(TEMPS, wrong, case["line"]) > 100


def test_missing_temperature_fails():
    with pytest.raises(measure.MeasureError, match="45"):
        measure.bow([-20, 0, 90, 100], [1, 2, 3, 4])


def test_flat_curve_fails():
    with pytest.raises(measure.MeasureError):
        measure.resolution_c_per_lsb(TEMPS, [5.0] * 5)


def test_not_a_number_fails():
    values = list(CURVES["convex"]["values"])
    values[2] = float("nan")
    with pytest.raises(measure.MeasureError, match="45"):
        measure.nonlinearity_pct(TEMPS, values)


@pytest.mark.parametrize("case", load_case("code_offsets.json")["cases"])
def test_code_error_at_known_offsets(case):
    lsb = load_case("code_offsets.json")["lsb_ns"]
    intervals = [(code + 0.5 + offset) * lsb for code, offset in zip(case["codes"], case["offsets"])]
    assert measure.code_error_lsb(case["codes"], intervals) == pytest.approx(case["error"], abs=1e-9)


def test_code_error_needs_pairs():
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([1, 2], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([], [])


@pytest.mark.parametrize("cold_end, hot_end, worst", [(2.0, 0.5, 2.0), (0.5, 2.0, 2.0), (-2.0, 0.5, -2.0)])
def test_worst_deviation_in_either_order(cold_end, hot_end, worst):
    # straight 1500 + 2 T with the ends moved off the chord; 45 C stays on it
    values = [1460.0 + cold_end, 1500.0, 1590.0, 1680.0, 1700.0 + hot_end]
    assert measure.worst_deviation(TEMPS, values) == pytest.approx(worst, abs=1e-9)
    assert measure.nonlinearity_pct(TEMPS, values) == pytest.approx(
        100 * abs(worst) / (1700.0 + hot_end - 1460.0 - cold_end), rel=1e-9)


def test_figures_print_as_name_equals_value(capsys):
    measure.print_figures({"width_err_ns": 0.2886751, "freq_err_ppm": 12.0, "tiny_pct": 1.5e-6})
    assert capsys.readouterr().out == "width_err_ns = 0.288675\nfreq_err_ppm = 12\ntiny_pct = 1.5e-06\n"
