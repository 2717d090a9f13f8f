import math
from pathlib import Path

import numpy as np
import pytest

from tsukra.fit import MeasurementError
from tsukra.pedestal import (EMPTY_S, STATS_START_S, band_power, cycle_figures, noise_source, read_noise_table,
                             read_record, summarize, synthesize, window_stats)

CASES = Path(__file__).parent / "cases" / "pedestal"
STEP_S = 2e-9


def white_and_flicker(white=10e-9, corner_hz=1e6):
    frequencies = np.logspace(3, 8, 101)
    return frequencies, white * np.sqrt(1 + corner_hz / frequencies)


def measured_band(volts, low_hz, high_hz):
    """Variance of a record that falls in a band, from its discrete Fourier transform."""
    count = len(volts)
    bins = np.fft.rfftfreq(count, STEP_S)
    spectrum = np.fft.rfft(volts)
    chosen = (bins >= low_hz) & (bins < high_hz)
    return float(2 * np.sum(np.abs(spectrum[chosen]) ** 2) / count ** 2)


@pytest.mark.parametrize("band", [(0.2e6, 1e6), (1e6, 10e6), (10e6, 100e6)])
def test_known_spectrum_comes_back_within_ten_percent(band):
    frequencies, density = white_and_flicker()
    _, volts = synthesize(frequencies, density, 80e-6, STEP_S, seed=3)
    ratio = measured_band(volts, *band) / band_power(frequencies, density, *band)
    assert ratio == pytest.approx(1.0, abs=0.10)


def test_record_rms_follows_the_density():
    frequencies, density = white_and_flicker()
    _, volts = synthesize(frequencies, density, 80e-6, STEP_S, seed=5)
    expected = math.sqrt(band_power(frequencies, density, 1 / 80e-6, 1 / (2 * STEP_S)))
    assert np.std(volts) == pytest.approx(expected, rel=0.05)
    assert np.mean(volts) == pytest.approx(0.0, abs=0.02 * expected)


def test_a_factor_of_two_in_amplitude_is_caught():
    frequencies, density = white_and_flicker()
    _, single = synthesize(frequencies, density, 80e-6, STEP_S, seed=3)
    _, double = synthesize(frequencies, 2 * density, 80e-6, STEP_S, seed=3)
    expected = band_power(frequencies, density, 1e6, 10e6)
    assert measured_band(single, 1e6, 10e6) / expected == pytest.approx(1.0, abs=0.10)
    assert measured_band(double, 1e6, 10e6) / expected == pytest.approx(4.0, abs=0.40)


def test_flicker_shows_as_more_power_at_low_frequency():
    frequencies, density = white_and_flicker(corner_hz=10e6)
    _, volts = synthesize(frequencies, density, 80e-6, STEP_S, seed=7)
    low = measured_band(volts, 1e6, 2e6) / 1e6
    high = measured_band(volts, 50e6, 51e6) / 1e6
    assert low / high == pytest.approx((1 + 10 / 1.5) / (1 + 10 / 50.5), rel=0.25)


def test_seed_fixes_the_record():
    frequencies, density = white_and_flicker()
    times, first = synthesize(frequencies, density, 8e-6, STEP_S, seed=1)
    _, again = synthesize(frequencies, density, 8e-6, STEP_S, seed=1)
    _, other = synthesize(frequencies, density, 8e-6, STEP_S, seed=2)
    assert len(times) == 4000 and times[1] == pytest.approx(STEP_S)
    assert np.array_equal(first, again) and not np.allclose(first, other)


@pytest.mark.parametrize("frequencies, density", [
    ([1e3, 1e4], [1e-8]),
    ([1e4, 1e3], [1e-8, 1e-8]),
    ([1e3, 1e4], [1e-8, 0.0]),
    ([0.0, 1e4], [1e-8, 1e-8]),
])
def test_bad_density_fails(frequencies, density):
    with pytest.raises(MeasurementError):
        synthesize(frequencies, density, 8e-6, STEP_S, seed=1)


def test_noise_table_known_answer():
    frequencies, density = read_noise_table(CASES / "input_noise.txt")
    assert len(frequencies) == 101
    assert frequencies[0] == pytest.approx(1e3) and frequencies[-1] == pytest.approx(1e8)
    assert density[0] == pytest.approx(1.8941931679e-07)


@pytest.mark.parametrize("case", ["input_noise_garbled.txt", "input_noise_wrong_column.txt",
                                  "input_noise_short.txt", "input_noise_missing.txt"])
def test_bad_noise_table_fails(case):
    with pytest.raises(MeasurementError):
        read_noise_table(CASES / case)


def test_window_stats_of_a_sine_with_uneven_steps():
    rng = np.random.default_rng(0)
    times = np.sort(np.concatenate([[0.0, 10e-6], rng.uniform(0, 10e-6, 20000)]))
    volts = 0.3 + 0.01 * np.sin(2 * np.pi * 1e6 * times)
    mean, rms = window_stats(times, volts, 1e-6, 9e-6)
    assert mean == pytest.approx(0.3, abs=1e-5)
    assert rms == pytest.approx(0.01 / math.sqrt(2), rel=0.01)


def test_window_outside_the_record_fails():
    times = np.array([0.0, 1e-6, 2e-6])
    with pytest.raises(MeasurementError):
        window_stats(times, np.zeros(3), 1e-6, 3e-6)
    with pytest.raises(MeasurementError):
        window_stats(times, np.zeros(3), 1.5e-6, 1e-6)


def test_cycle_known_answer():
    cycle = cycle_figures(read_record(CASES / "record.txt"))
    frequency = 2 * math.pi * 1e6
    mean = 0.3 + 0.01 * (math.cos(frequency * STATS_START_S) - math.cos(frequency * EMPTY_S)) / (
        frequency * (EMPTY_S - STATS_START_S))
    assert cycle["sh_mean"] == pytest.approx(mean, abs=2e-5)
    assert cycle["sh_rms"] == pytest.approx(0.01 / math.sqrt(2), rel=0.02)
    assert cycle["out_empty"] == pytest.approx(0.35)
    assert cycle["held"] == pytest.approx(0.40)
    assert cycle["vth"] == pytest.approx(0.375)


@pytest.mark.parametrize("case", ["record_garbled.txt", "record_short.txt", "record_missing.txt",
                                  "input_noise.txt"])
def test_bad_record_fails(case):
    with pytest.raises(MeasurementError):
        read_record(CASES / case)


def cycle(sh_mean, out_empty, held, sh_rms=0.012, vth=None):
    return {"sh_mean": sh_mean, "sh_rms": sh_rms, "out_empty": out_empty, "held": held,
            "vth": sh_mean + 0.075 if vth is None else vth}


def test_summary_signs_and_order():
    noiseless = cycle(0.286, 0.309, 0.393)
    first = cycle(0.285, 0.325, 0.377, sh_rms=0.010)
    second = cycle(0.287, 0.335, 0.371, sh_rms=0.014)
    for noisy in ([first, second], [second, first]):
        estimate = summarize(noisy, noiseless)
        assert estimate["seeds"] == 2
        assert estimate["pedestal_mv"] == pytest.approx(44.0)
        assert estimate["pedestal_noiseless_mv"] == pytest.approx(23.0)
        assert estimate["sh_mean_mv"] == pytest.approx(286.0) and estimate["sh_mean_noiseless_mv"] == pytest.approx(286.0)
        assert estimate["noise_bias_mv"] == pytest.approx(-19.0)
        assert estimate["sh_rms_mv"] == pytest.approx(math.sqrt((10 ** 2 + 14 ** 2) / 2))
        assert estimate["pedestal_spread_mv"] == pytest.approx(math.sqrt(2) * 4.0)


def test_summary_needs_a_seeded_cycle():
    with pytest.raises(MeasurementError):
        summarize([], cycle(0.286, 0.309, 0.393))


def test_noise_source_starts_at_zero_and_follows_the_record():
    times = np.array([0.0, 2e-9, 4e-9])
    source = noise_source(times, np.array([5e-5, -3e-5, 1e-5]))
    assert source.startswith("vseries vin0 vin0_csa pwl(")
    assert "+ 0 0 1e-06 0\n+ 1.002e-06 -3.000000e-05\n+ 1.004e-06 1.000000e-05\n+ )" in source
    assert noise_source(None, None) == "vseries vin0 vin0_csa dc 0\n"
