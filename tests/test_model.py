import math
from pathlib import Path

import numpy as np
import pytest

from tsukra import blocks
from tsukra.fit import MeasurementError
from tsukra.ngspice import header_supply, header_temperature
from tsukra.model import (ELECTRON, ChannelModel, FirstStage, Preamplifier, SecondStage, SeriesNoise,
                          Transfer, charge_pulse, check_fit, cr_rc, fit_first_stage, fit_preamplifier,
                          fit_second_stage, fit_series_noise, noise_charge,
                          parallel_density, peak_per_coulomb)

CASES = Path(__file__).parent / "cases"
CHARGES = [4.0, 8.0, 12.0, 16.0, 20.0, 24.0, 28.0, 32.0]
HEADER = "* slow_cold\n.include models.spice\n.option seed=1\n.temp -20\n.param vdd=1.62\n"

# the blocks that tests/cases/make_model_cases.py wrote into its tables
KNOWN_PREAMPLIFIER = Preamplifier(1.0e6, 200e-15, 40e-12, 2.0e9, 30e6, 150e6)
KNOWN_FIRST = FirstStage(1.42, 200e-9, 71e-9, 35e6, 0.8)
KNOWN_SECOND = SecondStage(3.4, 77e-9, 38e6, 0.8)
KNOWN_NOISE = SeriesNoise(1.5e-17, 6.0e-13, 1.2e-6, 8.4e3)


def ideal_csa(cf, ctot):
    s = Transfer.s()
    return 1 / (s * cf), Transfer([ctot / cf])


# shaper responses

@pytest.mark.parametrize("step", [0.5, -0.3])
def test_cr_rc_step_response(step):
    tau = 75e-9
    time = np.arange(0, 1e-6, 0.1e-9)
    output = cr_rc(tau).response(time, np.full_like(time, step))
    expected = step * (time / tau) * np.exp(-time / tau)
    assert np.max(np.abs(output - expected)) < 1e-3 * abs(step)
    extreme = np.argmax(np.abs(output))
    assert time[extreme] == pytest.approx(tau, abs=0.2e-9)
    assert output[extreme] == pytest.approx(step / math.e, rel=1e-3)


def test_preamplifier_pulse_rises_as_q_over_cf_and_decays_with_rf_cf():
    # a core far faster than the pulse, so the output follows Rf || Cf alone
    preamplifier = Preamplifier(1.0e6, 200e-15, 40e-12, 1e12, 1e12)
    time = np.arange(0, 1e-6, 0.1e-9)
    output = preamplifier.transimpedance().response(time, charge_pulse(time, 1e-15))
    tau = 1.0e6 * 200e-15
    current = 1e-15 / 50e-9
    # the 1 ns edges act as a 50 ns pulse centred 0.5 ns later
    top = current * 1.0e6 * (1 - math.exp(-50e-9 / tau)) * math.exp(-0.5e-9 / tau)
    assert output[np.searchsorted(time, 51e-9)] == pytest.approx(top, rel=0.002)
    assert output[np.searchsorted(time, 300e-9)] == pytest.approx(top * math.exp(-249e-9 / tau), rel=0.002)
    assert np.max(output) < 1e-15 / 200e-15


def test_preamplifier_gains_at_low_and_mid_band():
    preamplifier = Preamplifier(1.0e6, 200e-15, 40e-12, 1e12, 1e12)
    assert abs(preamplifier.transimpedance().at(1e3)) == pytest.approx(1.0e6, rel=1e-3)
    assert abs(preamplifier.noise_gain().at(100e6)) == pytest.approx(200.0, rel=1e-3)
    assert abs(preamplifier.noise_gain(cdet=80e-12).at(100e6)) == pytest.approx(400.0, rel=1e-3)
    assert abs(preamplifier.noise_gain().at(10.0)) == pytest.approx(1.0, rel=1e-3)


def test_preamplifier_refuses_a_detector_under_its_own_capacitance():
    with pytest.raises(MeasurementError):
        Preamplifier(1.0e6, 200e-15, 38e-12, 2e9, 30e6).noise_gain(cdet=1e-12)


def test_peak_of_a_short_charge_through_cr_rc():
    # a 50 ns pulse against a 1 us shaper gives Q / (Cf e) within its ballistic deficit
    transimpedance, _ = ideal_csa(200e-15, 40e-12)
    tau = 1e-6
    time = np.arange(0, 6e-6, 0.5e-9)
    peak = peak_per_coulomb(transimpedance * cr_rc(tau), time)
    assert peak == pytest.approx(1 / (200e-15 * math.e), rel=2e-3)


# noise charge against the closed forms of CR-RC

def enc_of(series, parallel, ctot=44e-12, cf=200e-15, tau=75e-9):
    transimpedance, noise_gain = ideal_csa(cf, ctot)
    volts_per_coulomb = 1 / (cf * math.e)
    return noise_charge(series, parallel, noise_gain, transimpedance, cr_rc(tau), volts_per_coulomb)


def test_enc_of_white_series_noise():
    density = (3.8e-9) ** 2
    charge = enc_of(lambda f: np.full_like(f, density), lambda f: np.zeros_like(f))
    closed = math.e * math.sqrt(density) * 44e-12 / math.sqrt(8 * 75e-9)
    assert charge == pytest.approx(closed, rel=0.01)
    assert charge / ELECTRON == pytest.approx(3663, rel=0.01)


def test_enc_of_parallel_noise():
    density = 2e-26
    charge = enc_of(lambda f: np.zeros_like(f), lambda f: np.full_like(f, density))
    closed = math.e * math.sqrt(density * 75e-9 / 8)
    assert charge == pytest.approx(closed, rel=0.01)


def test_enc_of_flicker_noise():
    coefficient = 6e-13
    charge = enc_of(lambda f: coefficient / f, lambda f: np.zeros_like(f))
    closed = math.e * math.sqrt(coefficient / 2) * 44e-12
    assert charge == pytest.approx(closed, rel=0.01)


def test_enc_grows_with_the_detector():
    density = (3.8e-9) ** 2
    small = enc_of(lambda f: np.full_like(f, density), lambda f: np.zeros_like(f), ctot=22e-12)
    large = enc_of(lambda f: np.full_like(f, density), lambda f: np.zeros_like(f), ctot=44e-12)
    assert large / small == pytest.approx(2.0, rel=0.01)


def test_parallel_density_known_value():
    assert parallel_density(26.85, 1.0e6) == pytest.approx(1.6568e-26 + 3.2044e-27, rel=1e-3)


# fits against the tables of known blocks

def known_tables():
    table = blocks.read_table(CASES / "model_ac.txt", 7)
    noise = blocks.read_table(CASES / "model_noise.txt", 3)
    frequency = table[:, 0]
    outa = table[:, 1] + 1j * table[:, 2]
    s1 = table[:, 3] + 1j * table[:, 4]
    sh = table[:, 5] + 1j * table[:, 6]
    return frequency, outa, s1, sh, noise[:, 1], noise[:, 2]


def assert_close(fitted, known, rel):
    for name in known.__dataclass_fields__:
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=rel), name


def test_fits_recover_the_known_blocks():
    frequency, outa, s1, sh, input_noise, output_noise = known_tables()
    preamplifier = fit_preamplifier(frequency, outa, output_noise / input_noise)
    assert_close(preamplifier, KNOWN_PREAMPLIFIER, 0.01)
    assert_close(fit_first_stage(frequency, s1 / outa, 150e-9), KNOWN_FIRST, 0.01)
    second = fit_second_stage(frequency, sh / s1)
    for name in ("gain", "pole_s", "amplifier_hz", "amplifier_q"):
        assert getattr(second, name) == pytest.approx(getattr(KNOWN_SECOND, name), rel=0.01), name
    # the tables carry no third pole in S2, so the fit holds it at the top of its range
    assert second.third_pole_hz == pytest.approx(10e9, rel=0.01)


def test_second_stage_fit_recovers_a_third_pole():
    known = SecondStage(3.4, 77e-9, 38e6, 0.8, 30e6)
    frequency = np.logspace(3, 8, 101)
    fitted = fit_second_stage(frequency, known.transfer().at(frequency))
    assert_close(fitted, known, 0.01)


def test_preamplifier_fit_without_a_third_pole_keeps_its_pulse():
    known = Preamplifier(1.0e6, 200e-15, 40e-12, 2.0e9, 30e6)
    frequency = np.logspace(3, 7, 161)
    fitted = fit_preamplifier(frequency, known.transimpedance().at(frequency),
                              np.abs(known.noise_gain().at(frequency)))
    assert fitted.third_pole_hz <= 10e9 * 1.0001
    time = np.arange(0, 1e-6, 0.1e-9)
    pulse = known.transimpedance().response(time, charge_pulse(time, 1e-15))
    fitted_pulse = fitted.transimpedance().response(time, charge_pulse(time, 1e-15))
    assert np.max(fitted_pulse) == pytest.approx(np.max(pulse), rel=0.005)
    assert np.argmax(fitted_pulse) == pytest.approx(np.argmax(pulse), abs=10)


def test_series_noise_fit_recovers_the_known_densities():
    frequency, outa, _, _, input_noise, output_noise = known_tables()
    fitted = fit_series_noise(frequency, input_noise, output_noise, outa, 27.0, 1.0e6)
    assert_close(fitted, KNOWN_NOISE, 0.03)


def test_series_noise_fit_refuses_noise_under_the_parallel_part():
    frequency, outa, _, _, input_noise, output_noise = known_tables()
    with pytest.raises(MeasurementError):
        fit_series_noise(frequency, input_noise / 10, output_noise / 10, outa, 27.0, 1.0e6)


def test_fit_refuses_a_transfer_it_cannot_follow():
    frequency, outa, s1, _, _, _ = known_tables()
    notch = 1 - 0.5 * np.exp(-np.log(frequency / 1e6) ** 2)
    with pytest.raises(MeasurementError):
        fit_second_stage(frequency, s1 / outa * notch)


@pytest.mark.parametrize("ratio", [[1.01, 0.97], [0.97, 1.01]])
def test_check_fit_takes_the_worst_in_either_order(ratio):
    assert check_fit(np.array(ratio)) == pytest.approx(0.03)


@pytest.mark.parametrize("ratio", [[1.01, 0.94], [1.06, 0.99], [1.0, math.nan]])
def test_check_fit_refuses_a_poor_fit(ratio):
    with pytest.raises(MeasurementError):
        check_fit(np.array(ratio))


# trim search and the held-peak figures

class FakePoint:
    def __init__(self, gain_of_code, bumps=None):
        self.gain_of_code = gain_of_code
        self.bumps = bumps or {}
        self.calls = []
        self.thresholds = []

    def held_mv(self, shots, thresholds_mv=None):
        self.calls.append(list(shots))
        self.thresholds.append(thresholds_mv)
        return [self.gain_of_code[code] * charge + self.bumps.get(charge, 0.0) for code, charge in shots]


def test_trim_search_over_a_known_table():
    # unequal steps, so a search that lands one code off is seen
    steps = [0.55, 0.61, 0.58, 0.66, 0.52, 0.7, 0.6, 0.63, 0.57, 0.68, 0.54, 0.62, 0.59, 0.65, 0.6]
    gains = [21.0]
    for step in steps:
        gains.append(gains[-1] + step)
    table = dict(enumerate(gains))
    search = FakePoint(table)
    model = ChannelModel(search, FakePoint(table))
    assert model.code == 7
    assert table[7] == pytest.approx(25.22)
    assert sorted(shot[0][0] for shot in search.calls) == sorted(model.search_gains)
    assert all(shot == [(shot[0][0], 32.0)] for shot in search.calls)
    assert model.search_gains[7] == pytest.approx(25.22)


@pytest.mark.parametrize("target_code, gains", [
    (14, {code: 18.4 + 0.48 * code for code in range(16)}),
    (1, {code: 24.5 + 0.49 * code for code in range(16)}),
])
def test_trim_search_at_the_corner_codes(target_code, gains):
    assert ChannelModel(FakePoint(gains), FakePoint(gains)).code == target_code


@pytest.mark.parametrize("bumps", [{16.0: 6.0, 20.0: -3.0}, {16.0: -3.0, 20.0: 6.0}])
def test_model_inl_is_the_worst_deviation_in_either_order(bumps):
    table = {code: 20.0 + 0.7 * code for code in range(16)}
    model = ChannelModel(FakePoint(table), FakePoint(table, bumps))
    assert model.code == 7
    peaks = [table[7] * charge + bumps.get(charge, 0.0) for charge in CHARGES]
    slope, intercept = np.polyfit(CHARGES, peaks, 1)
    residuals = np.array(peaks) - (slope * np.array(CHARGES) + intercept)
    assert model.inl_mv() == pytest.approx(np.max(np.abs(residuals)))
    assert 5.0 < model.inl_mv() < 6.0
    assert model.gain_mv_fc() == pytest.approx(slope)


def test_held_mv_uses_the_model_code_and_runs_each_shot_once():
    table = {code: 20.0 + 0.7 * code for code in range(16)}
    own = FakePoint(table)
    model = ChannelModel(FakePoint(table), own)
    assert model.held_mv([32.0]) == [pytest.approx(32.0 * table[7])]
    assert model.held_mv([32.0, 4.0], code=3) == [pytest.approx(32.0 * table[3]), pytest.approx(4.0 * table[3])]
    model.held_mv([32.0, 4.0], code=3)
    assert own.calls == [[(7, 32.0)], [(3, 32.0), (3, 4.0)]]


def test_held_mv_sets_3_fc_of_each_code_gain():
    # the trimmed code at the target gain, code 3 at its own 22.1 mV/fC, code 12 at 28.4 mV/fC
    table = {code: 20.0 + 0.7 * code for code in range(16)}
    own = FakePoint(table)
    model = ChannelModel(FakePoint(table), own)
    model.held_mv([4.0])
    model.held_mv([4.0], code=3)
    model.held_mv([4.0], code=12)
    assert own.thresholds[0] == {7: pytest.approx(75.0)}
    assert own.thresholds[1] == {3: pytest.approx(66.3)}
    assert own.thresholds[2] == {12: pytest.approx(85.2)}


# block-simulation parsers

def test_ac_table_parses_with_its_known_values():
    table = blocks.read_table(CASES / "model_ac.txt", 7)
    assert table.shape == (101, 7)
    assert table[0, 0] == pytest.approx(1e3)
    assert table[0, 1] == pytest.approx(1.0e6, rel=1e-4)
    assert table[0, 3] == pytest.approx(-1.42e6, rel=1e-4)


def test_garbled_ac_table_fails():
    with pytest.raises(MeasurementError):
        blocks.read_table(CASES / "model_ac_garbled.txt", 7)


def test_missing_ac_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.read_table(tmp_path / "ac_3.txt", 7)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:60],
    lambda lines: lines[:30] + [lines[30] + " 1.0"] + lines[31:],
    lambda lines: lines[:30] + [" ".join(lines[30].split()[:5])] + lines[31:],
    lambda lines: lines[:30] + [lines[30].replace(lines[30].split()[1], "nan", 1)] + lines[31:],
    lambda lines: lines[:20] + [lines[25]] + lines[21:],
    lambda lines: [lines[0], " frequency v(outa) v(outa)"] + lines[2:],
    lambda lines: [],
])
def test_cut_or_broken_ac_table_fails(tmp_path, edit):
    lines = (CASES / "model_ac.txt").read_text().splitlines()
    path = tmp_path / "ac_8.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasurementError):
        blocks.read_table(path, 7)


def test_operating_point_log():
    point = blocks.parse_operating_point((CASES / "model_op.log").read_text())
    assert point == {"outa": pytest.approx(0.909984), "s1": pytest.approx(0.885207), "sh": pytest.approx(0.28625)}


@pytest.mark.parametrize("text", [
    (CASES / "model_op_garbled.log").read_text(),
    (CASES / "model_op.log").read_text().replace("op: ", "dc: "),
    (CASES / "model_op.log").read_text() * 2,
    "",
])
def test_garbled_or_missing_operating_point_fails(text):
    with pytest.raises(MeasurementError):
        blocks.parse_operating_point(text)


def test_header_temperature_and_supply():
    assert header_temperature(HEADER) == -20.0
    assert header_supply(HEADER) == 1.62
    with pytest.raises(MeasurementError):
        header_temperature(HEADER.replace(".temp -20\n", ""))
    with pytest.raises(MeasurementError):
        header_supply(HEADER.replace(".param vdd=1.62\n", ""))
    with pytest.raises(MeasurementError):
        header_temperature(HEADER.replace(".temp -20", ".temp cold"))
    with pytest.raises(MeasurementError):
        header_supply(HEADER.replace("vdd=1.62", "vdd=1.62V"))


def test_ac_deck_sets_the_code_bits_in_order():
    deck = blocks.ac_deck(HEADER, "/tmp/cells.spice", "/project")
    start = deck.index("echo \"ac: code=4\"")
    block = deck[start:deck.index("echo \"ac: code=5\"")]
    assert "alter v.xpins.vbit0 dc = 1.62" in block
    assert "alter v.xpins.vbit1 dc = 0" in block
    assert "alter v.xpins.vbit2 dc = 1.62" in block
    assert "alter v.xpins.vbit3 dc = 0" in block
    assert "noise v(outa) vseries" in deck


def test_pulse_source_sits_on_the_operating_point():
    text = blocks.pulse_source(0.91, np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1e-3, 2e-3]))
    assert "+ 1e-06 0.91\n" in text
    assert "{0.91+charge*0.002}" in text
    assert "rpreamp preamp outa 50" in text


@pytest.mark.parametrize("times, values", [
    ([0.0, 1e-9], [0.0, math.nan]),
    ([0.0, 2e-9, 1e-9], [0.0, 1e-3, 2e-3]),
    ([1e-9, 2e-9], [0.0, 1e-3]),
    ([0.0, 1e-9], [0.0]),
])
def test_pulse_source_refuses_a_broken_pulse(times, values):
    with pytest.raises(MeasurementError):
        blocks.pulse_source(0.91, np.array(times), np.array(values))


@pytest.mark.parametrize("code", [16, -1])
def test_transient_deck_refuses_a_code_outside_four_bits(code):
    with pytest.raises(MeasurementError):
        blocks.transient_deck(HEADER, "/tmp/cells.spice", "/project", 0.91, np.array([0.0, 1e-9]),
                              np.array([0.0, 1e-3]), [(code, 16.0)])
