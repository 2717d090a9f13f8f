import math

import pytest

from tsukra.fit import MeasurementError, line_fit, nearest_code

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
