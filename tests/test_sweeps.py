from pathlib import Path

import pytest

from tsukra.fit import MeasurementError
from tsukra.sweeps import (deviation, empty_cycle_rows, fit_residuals, leakage_rows, lone_row, longest_width, netlist_source, noise_deck,
                           printed_figure, reset_rows, second_event_rows, shortest_met, shot, shot_records, slope_per,
                           spread_pct)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def records(name, count, failure=""):
    return shot_records((CASES / name).read_text(), count, failure)


# shot records

def test_shot_records_by_index():
    results = records("sweep_shots.log", 5)
    assert results[0] == {"index": 0.0, "base": 0.3, "shbase": 0.286, "value": 0.7, "failure": ""}
    assert results[4]["value"] == pytest.approx(0.29)
    assert "unparsed" in results[1]["failure"]
    assert "2 records" in results[2]["failure"]
    assert "0 records" in results[3]["failure"]


def test_missing_shot_carries_the_run_failure():
    results = records("sweep_shots.log", 5, failure="ngspice failed on rate_events (exit 1)")
    assert results[3]["failure"] == "ngspice failed on rate_events (exit 1)"
    assert "ngspice failed" in results[1]["failure"]
    assert results[0]["failure"] == ""


def test_shot_timing_in_each_cycle():
    benches = shot(8, first=16.0)
    assert (benches["hold_at"], benches["reset_at"], benches["width"]) == ("1.6e-6", "2e-6", "300e-9")
    assert benches["read_at"] == "1.9u"
    designed = shot(8, first=32.0, second=16.0, spacing_us=1.54, cycle="designed")
    assert (designed["hold_at"], designed["reset_at"], designed["width"]) == ("1.3e-6", "1.62e-6", "650e-9")
    assert designed["read_at"] == "3.14u"


def test_empty_log_fails_every_shot():
    assert all(result["failure"] for result in shot_records("", 3))


# linearity

def test_fit_residuals_known_bow():
    charges = [4.0, 18.0, 32.0]
    peaks = [25.0 * charge for charge in charges]
    peaks[1] += 6.0
    slope, intercept, inl, residuals = fit_residuals(charges, peaks)
    assert slope == pytest.approx(25.0)
    assert intercept == pytest.approx(2.0)
    assert inl == pytest.approx(4.0)
    assert residuals == pytest.approx([-2.0, 4.0, -2.0])


def test_fit_residuals_leaves_points_outside_the_window_out_of_the_fit():
    charges = [1.0, 4.0, 10.0, 32.0, 40.0]
    peaks = [25.0 * charge + 10.0 for charge in charges]
    peaks[0] += 30.0
    peaks[4] -= 110.0
    slope, intercept, inl, residuals = fit_residuals(charges, peaks)
    assert (slope, intercept, inl) == pytest.approx((25.0, 10.0, 0.0), abs=1e-9)
    assert residuals[0] == pytest.approx(30.0)
    assert residuals[4] == pytest.approx(-110.0)


def test_fit_residuals_needs_three_points_inside():
    with pytest.raises(MeasurementError):
        fit_residuals([1.0, 4.0, 32.0, 40.0], [25.0, 100.0, 800.0, 1000.0])


# second event

def test_second_event_error_against_the_lone_event():
    results = records("rate_shots.log", 5)
    lone = lone_row(results[0])
    assert lone["out_mv"] == pytest.approx(400.0)
    rows = second_event_rows(lone, results[1:], [2.0, 1.54, 1.3, 1.2], cycle="designed")
    assert [row["deviation_mv"] for row in rows] == pytest.approx([1.0, -2.0, -5.0, 2.0])
    assert rows[1]["deviation_pct"] == pytest.approx(-0.5)
    assert rows[0]["deviation_pct"] == pytest.approx(0.25)
    assert {(row["cycle"], row["reset_ns"]) for row in rows} == {("designed", 650)}


def test_second_event_without_a_lone_event_fails():
    results = records("rate_shots.log", 5)
    lone = lone_row({"failure": "ngspice failed"})
    rows = second_event_rows(lone, results[1:], [2.0, 1.54, 1.3, 1.2])
    assert lone["failure"] and all(row["failure"] for row in rows)


def test_second_event_needs_one_result_a_spacing():
    results = records("rate_shots.log", 5)
    with pytest.raises(MeasurementError):
        second_event_rows(lone_row(results[0]), results[1:], [2.0, 1.54, 1.3])


def test_deviation_sign_and_reference():
    assert deviation(410.0, 400.0) == pytest.approx((10.0, 2.5))
    assert deviation(390.0, 400.0) == pytest.approx((-10.0, -2.5))
    with pytest.raises(MeasurementError):
        deviation(400.0, -400.0)
    with pytest.raises(MeasurementError):
        deviation(float("nan"), 400.0)


def test_shortest_spacing_ignores_an_isolated_pass():
    errors = {2.0: 1.0, 1.54: -2.0, 1.3: -5.0, 1.2: 2.0}
    assert shortest_met(errors) == 1.54
    assert shortest_met(dict(reversed(list(errors.items())))) == 1.54


def test_shortest_met_counts_the_sign_and_failed_points():
    assert shortest_met({2.0: 0.5, 1.5: -3.2, 1.4: 0.1}) == 2.0
    assert shortest_met({2.0: 0.5, 1.5: None, 1.4: 0.1}) == 2.0
    assert shortest_met({2.0: 3.5, 1.5: 0.1}) is None
    with pytest.raises(MeasurementError):
        shortest_met({})
    with pytest.raises(MeasurementError):
        shortest_met({2.0: float("nan")})


def test_empty_cycle_against_the_idle_one():
    results = records("reset_shots.log", 4)
    idle, empty = empty_cycle_rows(results[0], results[3], 1.54, cycle="designed")
    assert idle["out_mv"] == pytest.approx(0.5) and empty["out_mv"] == pytest.approx(50.0)
    assert empty["deviation_mv"] == pytest.approx(49.5)
    assert (empty["kind"], empty["cycle"], empty["reset_ns"]) == ("empty", "designed", 650)
    idle, empty = empty_cycle_rows(results[3], results[0], 1.54)
    assert empty["deviation_mv"] == pytest.approx(-49.5)


def test_empty_cycle_without_an_idle_one_fails():
    results = records("reset_shots.log", 4)
    idle, empty = empty_cycle_rows(results[0], {"failure": "timed out"}, 1.54)
    assert idle["failure"] == "timed out" and empty["failure"] == "no idle cycle to compare with"


# reset width

def test_reset_width_from_its_own_baseline():
    rows = reset_rows("reset_full_scale", [100, 200, 300, 400], records("reset_shots.log", 4))
    errors = {row["reset_ns"]: row["deviation_mv"] for row in rows}
    assert errors == pytest.approx({100: 50.0, 200: 4.0, 300: -3.0, 400: 0.5})
    assert shortest_met(errors) == 300


def test_reset_width_against_a_given_baseline():
    rows = reset_rows("reset_rail", [100, 200, 300, 400], records("reset_shots.log", 4), baseline_v=0.2965)
    assert [row["deviation_mv"] for row in rows] == pytest.approx([53.5, 7.5, 0.5, 4.0])
    assert shortest_met({row["reset_ns"]: row["deviation_mv"] for row in rows}) is None


def test_reset_width_without_a_baseline_fails():
    rows = reset_rows("reset_rail", [100, 200, 300, 400], records("reset_shots.log", 4), baseline_v=float("nan"))
    assert all(row["failure"] == "no baseline" for row in rows)


def test_worst_reset_width_in_both_orders():
    assert longest_width([250, 300]) == 300
    assert longest_width([300, 250]) == 300
    assert longest_width([300, None]) is None
    with pytest.raises(MeasurementError):
        longest_width([])


# leakage

def test_baseline_and_gain_against_leakage():
    rows = leakage_rows([0, 10, 50], records("leakage_shots.log", 3))
    assert [row["sh_base_mv"] for row in rows] == pytest.approx([238.0, 288.0, 488.0])
    assert [row["gain_mv_fc"] for row in rows] == pytest.approx([25.0, 25.0, 24.5])
    assert slope_per([0, 10, 50], [row["sh_base_mv"] for row in rows]) == pytest.approx(5.0)


def test_slope_sign_and_bad_input():
    assert slope_per([0, 10, 50], [488.0, 438.0, 238.0]) == pytest.approx(-5.0)
    with pytest.raises(MeasurementError):
        slope_per([10, 10], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        slope_per([0, 10], [1.0])
    with pytest.raises(MeasurementError):
        slope_per([0, 10], [1.0, float("inf")])


def test_leakage_shot_that_failed_stays_a_row():
    results = records("leakage_shots.log", 3)
    results[1] = {"failure": "0 records for shot 1"}
    rows = leakage_rows([0, 10, 50], results)
    assert rows[1] == {"leak_na": 10, "failure": "0 records for shot 1"}


# trim curve

def test_untrimmed_spread_in_both_orders():
    gains = {"tt": 25.0, "slow_cold": 21.25, "fast_hot": 29.0}
    assert spread_pct(gains) == pytest.approx((-15.0, 16.0))
    assert spread_pct(dict(reversed(list(gains.items())))) == pytest.approx((-15.0, 16.0))
    with pytest.raises(MeasurementError):
        spread_pct({"slow_cold": 21.25, "fast_hot": 29.0})
    with pytest.raises(MeasurementError):
        spread_pct({"tt": 25.0, "fast_hot": 0.0})


# noise

def test_noise_deck_replaces_the_detector_and_the_paths():
    text = (ROOT / "benches/noise.sp").read_text()
    deck = noise_deck(text, "* header\n", "/run/cells.spice", "/project", 8, 20)
    assert ".param code=8 cdet=20p\n" in deck
    assert ".include /project/benches/fixture.spice\n" in deck
    assert ".include benches/" not in deck and "cdet=40p\n" not in deck
    assert deck.splitlines()[0].startswith("tsukra equivalent noise charge")
    assert deck.index("* header") < deck.index(".include /run/cells.spice") < deck.index(".include /project")


def test_noise_deck_without_its_parameter_line_fails():
    with pytest.raises(MeasurementError):
        noise_deck((CASES / "noise_missing_param.sp").read_text(), "", "cells.spice", "/project", 8, 20)


def test_printed_figure():
    assert printed_figure("Note: x\nenc_e = 2732.4\n", "enc_e") == pytest.approx(2732.4)
    with pytest.raises(MeasurementError):
        printed_figure("enc_e = \n", "enc_e")
    with pytest.raises(MeasurementError):
        printed_figure("", "enc_e")
    with pytest.raises(MeasurementError):
        printed_figure("enc_e = 1\nenc_e = 2\n", "enc_e")


def test_netlist_source():
    assert netlist_source("* csa_core, extracted by the project\n.subckt csa_core inn\n") == "extracted core"
    assert netlist_source(".subckt csa_core inn inp out vdd vss ib\n") == "schematic"
    with pytest.raises(MeasurementError):
        netlist_source(".subckt bias vdd vss\n")
