from pathlib import Path

import pytest

from tsukra.fit import MeasurementError, nearest_code
from tsukra.ngspice import override_header, parse_records
from tsukra.trim import deck, held_peaks_mv, shot_thresholds_v, threshold_mv

CASES = Path(__file__).parent / "cases"
SEARCH = [(code, 32.0) for code in range(16)]
HEADER = "* slow_cold\n.include models.spice\n.option seed=1\n.temp -20\n.param vdd=1.62\n"


def test_search_log_gives_the_known_code():
    peaks = held_peaks_mv((CASES / "search.log").read_text(), SEARCH)
    assert peaks[0] == pytest.approx(640.0, abs=1e-6)
    assert peaks[15] == pytest.approx(32.0 * 30.5, abs=1e-6)
    gains = {code: peak / 32.0 for (code, _), peak in zip(SEARCH, peaks)}
    assert gains[10] == pytest.approx(27.0)
    assert nearest_code(gains, 25.0) == 7


def test_garbled_search_log_fails():
    with pytest.raises(MeasurementError):
        held_peaks_mv((CASES / "search_garbled.log").read_text(), SEARCH)


def test_missing_shot_fails():
    text = (CASES / "search.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if "code=15 " not in line)
    with pytest.raises(MeasurementError):
        held_peaks_mv(cut, SEARCH)


def test_shot_out_of_order_fails():
    with pytest.raises(MeasurementError):
        held_peaks_mv((CASES / "search.log").read_text(), list(reversed(SEARCH)))


def test_held_minus_base_sign():
    text = "shot: code=8 charge=16 base=0.700 held=0.300\n"
    assert held_peaks_mv(text, [(8, 16.0)]) == [pytest.approx(-400.0)]


def test_record_lacking_a_field_fails():
    with pytest.raises(MeasurementError):
        parse_records("shot: code=8 charge=16 base=0.3\n", "shot", ["code", "charge", "base", "held"])


def test_record_with_nan_fails():
    with pytest.raises(MeasurementError):
        parse_records("shot: code=8 charge=16 base=nan held=0.3\n", "shot", ["code", "charge", "base", "held"])


def test_header_override():
    text = override_header(HEADER, temp=27, vdd=1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".temp -20" not in text and "vdd=1.62" not in text
    assert override_header(HEADER) == HEADER


@pytest.mark.parametrize("broken", [
    HEADER.replace(".temp -20\n", ""),
    HEADER.replace(".param vdd=1.62\n", ""),
])
def test_header_without_corner_lines_fails(broken):
    with pytest.raises(MeasurementError):
        override_header(broken, temp=27, vdd=1.8)


def test_deck_sets_code_and_charge():
    text = deck(HEADER, "/tmp/cells.spice", "/project", [(5, 12.0)])
    assert "alterparam code=5\nalterparam charge=12.0\n" in text
    assert text.startswith("tsukra trim shots\n")
    assert "{vdd}" in text and "{{" not in text


@pytest.mark.parametrize("code", [16, -1])
def test_deck_refuses_a_code_outside_four_bits(code):
    with pytest.raises(MeasurementError):
        deck(HEADER, "/tmp/cells.spice", "/project", [(code, 12.0)])


def test_threshold_is_3_fc_of_the_gain_that_the_code_has():
    gains = {0: 16.0, 7: 23.0, 11: 27.0, 15: 35.0}
    assert threshold_mv(7, 7, gains) == pytest.approx(75.0)
    assert threshold_mv(8, 7, gains) == pytest.approx(72.0)
    assert threshold_mv(8, 11, gains) == pytest.approx(72.0)
    assert threshold_mv(11, 11, gains) == pytest.approx(75.0)
    assert threshold_mv(13, 7, gains) == pytest.approx(93.0)


def test_threshold_refuses_a_gain_that_is_not_positive():
    with pytest.raises(MeasurementError):
        threshold_mv(8, 7, {0: -10.0, 15: -40.0})


def test_deck_sets_each_shot_threshold_in_volts():
    text = deck(HEADER, "/tmp/cells.spice", "/project", [(7, 4.0), (8, 4.0)], {7: 75.0, 8: 84.6})
    first, second = text.split("alterparam code=")[1:]
    assert "alterparam above=0.075\n" in first
    assert "alterparam above=0.0846\n" in second
    assert "xthreshold vth xdut.sh track 0 threshold_source above={above}" in text


def test_deck_without_a_table_takes_75_mv_at_every_code():
    assert shot_thresholds_v([(0, 32.0), (15, 32.0)]) == [pytest.approx(0.075), pytest.approx(0.075)]


@pytest.mark.parametrize("thresholds", [{8: 80.0}, {7: float("nan")}, {7: -75.0}, {7: 0.0}, {7: "75"}])
def test_deck_refuses_a_missing_or_garbled_threshold(thresholds):
    with pytest.raises(MeasurementError):
        shot_thresholds_v([(7, 4.0)], thresholds)
