import math

import pytest

from tsukra.fit import MeasurementError, bisect_code, interpolated_gain, line_fit, nearest_code

CHARGES = [4, 8, 12, 16, 20, 24, 28, 32]


def test_line_fit_known_line():
    peaks = [25.0 * q + 40.0 for q in CHARGES]
    slope, intercept, inl = line_fit(CHARGES, peaks)
    assert slope == pytest.approx(25.0, abs=1e-9)
    assert intercept == pytest.approx(40.0, abs=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_line_fit_falling_line_keeps_its_sign():
    slope, intercept, _ = line_fit(CHARGES, [500.0 - 12.5 * q for q in CHARGES])
    assert slope == pytest.approx(-12.5, abs=1e-9)
    assert intercept == pytest.approx(500.0, abs=1e-9)


def test_inl_is_the_largest_deviation_in_either_order():
    # a bow of +6 mV and a dip of -3 mV at the two middle points, either way round
    for bump in ((6.0, -3.0), (-3.0, 6.0)):
        peaks = [25.0 * q for q in CHARGES]
        peaks[3] += bump[0]
        peaks[4] += bump[1]
        slope, intercept, inl = line_fit(CHARGES, peaks)
        residuals = [p - (slope * q + intercept) for q, p in zip(CHARGES, peaks)]
        assert inl == pytest.approx(max(abs(r) for r in residuals))
        assert 5.0 < inl < 6.0


def test_inl_of_a_parabola():
    peaks = [25.0 * q + 0.05 * (q - 18) ** 2 for q in CHARGES]
    _, _, inl = line_fit(CHARGES, peaks)
    # residual of a sampled parabola: largest at the ends
    assert inl == pytest.approx(5.6, abs=0.05)


@pytest.mark.parametrize("charges, peaks", [
    ([4, 8, 12], [100.0, 200.0]),
    ([4, 8], [100.0, 200.0]),
    ([4, 8, 12], [100.0, math.nan, 300.0]),
    ([8, 8, 8], [100.0, 200.0, 300.0]),
    ([4, 8, 12], ["a", "b", "c"]),
])
def test_line_fit_refuses_bad_input(charges, peaks):
    with pytest.raises((MeasurementError, ValueError)):
        line_fit(charges, peaks)


def test_nearest_code_rising_and_falling_gains():
    rising = {code: 20.0 + 0.7 * code for code in range(16)}
    assert nearest_code(rising, 25.0) == 7
    falling = {code: 30.0 - 0.7 * code for code in range(16)}
    assert nearest_code(falling, 25.0) == 7


def test_nearest_code_unequal_neighbours_in_both_orders():
    assert nearest_code({3: 24.9, 4: 25.3}, 25.0) == 3
    assert nearest_code({3: 24.6, 4: 25.1}, 25.0) == 4


def test_nearest_code_tie_goes_low():
    assert nearest_code({5: 24.5, 6: 25.5}, 25.0) == 5
    assert nearest_code({6: 25.5, 5: 24.5}, 25.0) == 5


def test_nearest_code_at_the_ends():
    assert nearest_code({code: 10.0 + code for code in range(16)}, 25.0) == 15
    assert nearest_code({code: 40.0 + code for code in range(16)}, 25.0) == 0


@pytest.mark.parametrize("gains", [{}, {1: math.nan}, {1: 25.0, 2: None}, {1: "25"}])
def test_nearest_code_refuses_bad_input(gains):
    with pytest.raises(MeasurementError):
        nearest_code(gains, 25.0)


def full_scan(table, target):
    return nearest_code(table, target)


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_bisection_agrees_with_the_full_scan(sense):
    # unequal steps, so a bisection that drifts by one code is seen
    steps = [0.55, 0.61, 0.58, 0.66, 0.52, 0.7, 0.6, 0.63, 0.57, 0.68, 0.54, 0.62, 0.59, 0.65, 0.6]
    rising = [21.0]
    for step in steps:
        rising.append(rising[-1] + step)
    table = {code: (gain if sense > 0 else rising[15 - code]) for code, gain in enumerate(rising)}
    targets = [value / 100.0 for value in range(1900, 3200, 7)]
    for target in targets:
        calls = []

        def gain_of(code):
            calls.append(code)
            return table[code]

        code, measured = bisect_code(gain_of, target)
        assert code == full_scan(table, target), target
        assert len(calls) == len(set(calls)) <= 6
        assert measured == {code: table[code] for code in calls}


def test_bisection_known_answer():
    table = {code: 20.0 + 0.7 * code for code in range(16)}
    code, measured = bisect_code(table.__getitem__, 25.0)
    assert code == 7
    assert set(measured) == {0, 15, 7, 11, 9, 8}


def test_bisection_beyond_either_end():
    table = {code: 20.0 + 0.7 * code for code in range(16)}
    assert bisect_code(table.__getitem__, 15.0)[0] == 0
    assert bisect_code(table.__getitem__, 40.0)[0] == 15
    falling = {code: 30.0 - 0.7 * code for code in range(16)}
    assert bisect_code(falling.__getitem__, 15.0)[0] == 15
    assert bisect_code(falling.__getitem__, 40.0)[0] == 0


@pytest.mark.parametrize("table", [
    {code: 25.0 for code in range(16)},
    {code: (20.0 + code if code != 7 else 40.0) for code in range(16)},
    {code: (20.0 + code if code != 7 else math.nan) for code in range(16)},
    {code: (20.0 + code if code != 3 else None) for code in range(16)},
])
def test_bisection_refuses_a_flat_broken_or_garbled_gain(table):
    with pytest.raises(MeasurementError):
        bisect_code(table.__getitem__, 25.0)


def test_interpolated_gain_between_the_nearest_codes():
    gains = {0: 16.0, 7: 23.0, 11: 27.0, 15: 35.0}
    assert interpolated_gain(gains, 8) == pytest.approx(24.0)
    assert interpolated_gain(gains, 13) == pytest.approx(31.0)
    assert interpolated_gain(gains, 7) == pytest.approx(23.0)


def test_interpolated_gain_in_either_order_and_on_a_falling_gain():
    rising = {0: 16.0, 15: 35.0, 7: 23.0}
    assert interpolated_gain(dict(reversed(list(rising.items()))), 9) == pytest.approx(26.0)
    assert interpolated_gain(rising, 9) == pytest.approx(26.0)
    falling = {15: 20.0, 0: 35.0}
    assert interpolated_gain(falling, 8) == pytest.approx(27.0)


@pytest.mark.parametrize("gains, code", [
    ({}, 8),
    ({0: 16.0, 15: math.nan}, 8),
    ({0: 16.0, 15: "35"}, 8),
    ({3: 20.0, 15: 35.0}, 2),
    ({0: 16.0, 7: 23.0}, 8),
])
def test_interpolated_gain_refuses_what_it_cannot_read(gains, code):
    with pytest.raises(MeasurementError):
        interpolated_gain(gains, code)
