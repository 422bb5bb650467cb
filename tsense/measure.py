"""Figures of the sensor: trim, nonlinearity, compensation, error and resolution."""

import numpy as np

REF_PERIOD_NS = 8.0
LSB_NS = REF_PERIOD_NS / 6
TRIM_C = (0.0, 90.0)
CHECK_C = (-20.0, 45.0, 100.0)
MID_C = 45.0

# the lag is averaged over the ring cycles before STOP, and a spread over half an LSB means no lock
LAG_CYCLES = 4
LOCK_SPREAD_NS = 0.5 * LSB_NS


class MeasureError(ValueError):
    pass


def print_figures(figures):
    """Print each figure as a "name = value" line, the form signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _series(temps, values):
    series = dict(zip((float(t) for t in temps), (float(v) for v in values)))
    if len(series) != len(temps):
        raise MeasureError("a temperature is listed twice")
    for temp in (*TRIM_C, *CHECK_C):
        if temp not in series:
            raise MeasureError(f"no value at {temp:g} C")
    for temp, value in series.items():
        if not np.isfinite(value):
            raise MeasureError(f"value at {temp:g} C is not a number")
    return series


def trim_line(temps, values):
    """Slope and offset of the two-point trim through 0 and 90 C."""
    series = _series(temps, values)
    cold, hot = TRIM_C
    slope = (series[hot] - series[cold]) / (hot - cold)
    return slope, series[cold] - slope * cold


def _sensing_slope(temps, values):
    slope, offset = trim_line(temps, values)
    if slope == 0:
        raise MeasureError("no change between the trim points")
    return slope, offset


def deviations(temps, values):
    """Deviation from the trim line at each check temperature, in the values' unit."""
    series = _series(temps, values)
    slope, offset = trim_line(temps, values)
    return {temp: series[temp] - (offset + slope * temp) for temp in CHECK_C}


def bow(temps, values):
    """Signed deviation at 45 C, which follows the sense and size of the curvature.

    A curve bending up (convex) sags below its 0/90 C chord in the middle, so its bow is negative.
    """
    return deviations(temps, values)[MID_C]


def one_sign(temps, values):
    """True when the curve bends one way only: both ends lie on the other side of the chord from 45 C."""
    deviation = deviations(temps, values)
    middle = np.sign(deviation[MID_C])
    return middle != 0 and all(np.sign(deviation[temp]) == -middle for temp in (CHECK_C[0], CHECK_C[-1]))


def worst_deviation(temps, values):
    """The check deviation of largest magnitude, with its sign."""
    return max(deviations(temps, values).values(), key=abs)


def nonlinearity_pct(temps, values):
    """Largest deviation from the trim line over the span from -20 to 100 C, in percent."""
    series = _series(temps, values)
    span = series[CHECK_C[-1]] - series[CHECK_C[0]]
    if span == 0:
        raise MeasureError("no span from -20 to 100 C")
    return 100 * abs(worst_deviation(temps, values)) / abs(span)


def compensation_pct(temps, interval, line):
    """Nonlinearity of the interval against that of the plain line scaled to it at 100 C."""
    interval = _series(temps, interval)
    line = _series(temps, line)
    hot = CHECK_C[-1]
    if line[hot] == 0:
        raise MeasureError("plain line has no delay at 100 C")
    scale = interval[hot] / line[hot]
    plain = [line[temp] * scale for temp in interval]
    plain_error = abs(worst_deviation(list(interval), plain))
    if plain_error == 0:
        raise MeasureError("plain line has no bow to compensate")
    return 100 * abs(worst_deviation(list(interval), list(interval.values()))) / plain_error


def temperature_error_c(temps, values):
    """Largest error of the temperature read through the trim line, over every temperature given."""
    series = _series(temps, values)
    slope, offset = _sensing_slope(temps, values)
    return max(abs((value - offset) / slope - temp) for temp, value in series.items())


def resolution_c_per_lsb(temps, values_ns):
    """One LSB over the trimmed slope."""
    slope, _ = _sensing_slope(temps, values_ns)
    return LSB_NS / abs(slope)


def trim_span(temps, values):
    """Change of the values from 0 to 90 C."""
    series = _series(temps, values)
    return series[TRIM_C[1]] - series[TRIM_C[0]]


def code_error_lsb(codes, intervals_ns):
    """Largest abs(code + 0.5 - Tm / LSB): the error judged at the centre of each code."""
    codes = np.asarray(codes, dtype=float)
    intervals = np.asarray(intervals_ns, dtype=float)
    if codes.size == 0 or codes.shape != intervals.shape:
        raise MeasureError("codes and intervals must pair up, one or more")
    return float(np.max(np.abs(codes + 0.5 - intervals / LSB_NS)))
