from pathlib import Path

import pytest

from tsukra.datasheet import (MISSING, Point, Row, extracted_cells, extreme, line, load_config, load_run, main,
                              read_values, source, spec_rows, status, table, typical)
from tsukra.fit import MeasurementError

ROOT = Path(__file__).parent.parent
CASES = Path("tests/cases/datasheet")


@pytest.fixture(autouse=True)
def from_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run_lines():
    run = load_run(CASES / "config.toml", CASES / "run", date="2026-12-22")
    return {row.name: line(run, row) for row in run.rows}


def test_rows_come_from_the_limits_and_the_project_in_order():
    run = load_run(CASES / "config.toml", CASES / "run", date="2026-12-22")
    assert [row.name for row in run.rows] == [
        "gain_trimmed", "peaking_time", "model_agreement", "enc_stretch", "inl_mismatch", "events"]
    assert run.corners == ["tt", "slow_cold", "fast_hot"]
    assert run.extracted == ["csa_core"]


def test_known_row():
    name, limit, low, typ, high, unit, points, origin, run, verdict = run_lines()["gain_trimmed"]
    assert limit == "24.25 to 25.75"
    assert low == "24.60 (slow_cold, -20 C, 1.62 V)"
    assert typ == "24.90 to 25.10"
    assert high == "25.60 (fast_hot, 80 C, 1.98 V)"
    assert (unit, points, origin, run) == ("mV/fC", "4", "schematic, extracted csa_core", "config")
    assert verdict == "met"


GAIN = Row("gain_trimmed", "trim.gain_mv_fc", "mV/fC", 24.25, 25.75, False, 0)
STRETCH = Row("enc_stretch", "noise.enc_e", "e- rms", None, 3000, True, 0)


@pytest.mark.parametrize("values", [(25.1, 25.752), (25.752, 25.1)])
def test_a_miss_is_never_rounded_onto_its_limit(values):
    points = [Point("fast_hot", f"fast_hot sample {n}", value, "schematic") for n, value in enumerate(values, 1)]
    assert extreme(points, max, GAIN).startswith("25.752 (fast_hot, sample")
    assert status(GAIN, points) == "missed at 1 of 2 points"


def test_a_value_inside_keeps_four_digits():
    points = [Point("tt", "tt", 25.7495, "schematic"), Point("tt", "tt sample 2", 24.2512, "schematic")]
    assert extreme(points, max, GAIN) == "25.75 (tt)"
    assert extreme(points, min, GAIN) == "24.25 (tt, sample 2)"
    assert status(GAIN, points) == "met"


@pytest.mark.parametrize("values", [(24.0, 26.0), (26.0, 24.0)])
def test_misses_at_both_ends_are_counted(values):
    points = [Point("tt", "tt", value, "schematic") for value in values]
    assert status(GAIN, points) == "missed"
    assert extreme(points, min, GAIN) == "24 (tt)"


def test_stretch_miss_says_so():
    points = [Point("tt", "tt", 2900.0, "schematic"), Point("fast_hot", "fast_hot", 3389.3, "schematic")]
    assert status(STRETCH, points) == "missed at 1 of 2 points, stretch"


def test_limits_are_printed_exactly():
    lines = run_lines()
    assert lines["peaking_time"][1] == "101.25 to 168.75"
    assert lines["enc_stretch"][1] == "at most 3000, stretch"
    assert lines["inl_mismatch"][1] == "at most 8"
    assert lines["events"][1] == "1"


def test_worst_is_picked_from_either_end_of_the_file():
    # the peaking time's maximum comes first in the file, the gain's last
    lines = run_lines()
    assert lines["peaking_time"][2] == "101.5 (slow_cold, -20 C, 1.62 V)"
    assert lines["peaking_time"][4] == "168.5 (fast_hot, 80 C, 1.98 V)"
    assert lines["peaking_time"][3] == "137.2"


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_unequal_values_in_both_orders(first, second):
    points = [Point("tt", "tt temp=-20 vdd=1.62", first, "schematic"),
              Point("fast_hot", "fast_hot temp=80 vdd=1.98", second, "schematic")]
    places = {first: "tt, -20 C, 1.62 V", second: "fast_hot, 80 C, 1.98 V"}
    assert extreme(points, min) == f"3 ({places[3.0]})"
    assert extreme(points, max) == f"5 ({places[5.0]})"
    assert typical(points) == str(int(first))


def test_a_shared_extreme_gives_its_count():
    points = [Point("tt", "tt sample 1", 2.0, "schematic"), Point("tt", "tt sample 2", 2.0, "schematic"),
              Point("tt", "tt sample 3", 4.0, "schematic")]
    assert extreme(points, min) == "2 (tt, 2 points)"
    assert extreme(points, max) == "4 (tt, sample 3)"
    assert typical(points) == "2 to 4"


def test_equal_values_and_samples():
    lines = run_lines()
    assert lines["events"][2:5] == ["1", "1", "1"]
    assert lines["inl_mismatch"][0] == "inl_mismatch (3 samples)"
    assert lines["inl_mismatch"][2] == "0.5400 (tt, sample 1)"
    assert lines["inl_mismatch"][4] == "2.870 (tt, sample 2)"


def test_typical_with_no_tt_point():
    points = [Point("slow_cold", "slow_cold sample 1", 24.5, "schematic")]
    assert typical(points) == "none at tt"


def test_missing_row_is_printed_not_dropped():
    lines = run_lines()
    assert lines["model_agreement"][2:5] == [MISSING, MISSING, MISSING]
    assert lines["model_agreement"][7] == MISSING
    assert lines["model_agreement"][9] == MISSING
    run = load_run(CASES / "config.toml", CASES / "run", date="2026-12-22")
    text = table([run], "0123abc")
    assert "   * - model_agreement" in text
    assert text.count("   * - ") == 7
    assert "     - \\%" in text


def test_sources():
    run = load_run(CASES / "config.toml", CASES / "run", date="2026-12-22")
    row = Row("open_loop_gain", "open_loop.gain_db", "dB", 86, None, False, 0)
    assert source(run, row, [Point("tt", "tt", 90.0, "layout")]) == "extracted layout"
    model = Row("model_agreement", "model.gain_error_pct", "%", -2, 2, False, 0)
    assert source(run, model, [Point("tt", "tt", 0.5, "schematic")]) == \
        "model against the schematic, extracted csa_core"
    own = Row("model_gain_trimmed", "model.gain_mv_fc", "mV/fC", 24.25, 25.75, False, 0)
    assert source(run, own, [Point("tt", "tt", 25.2, "schematic")]) == \
        "model, from block simulations of the schematic, extracted csa_core"
    with pytest.raises(MeasurementError):
        source(run, row, [Point("tt", "tt", 90.0, "netlist")])


@pytest.mark.parametrize("case", sorted(p.name for p in (ROOT / CASES / "garbled").glob("*.csv")))
def test_garbled_values_fail(case):
    config = load_config(CASES / "config.toml")
    with pytest.raises(MeasurementError):
        read_values(CASES / "garbled" / case, spec_rows(config), ["tt", "slow_cold", "fast_hot"])


def test_run_without_values_fails():
    with pytest.raises(MeasurementError):
        load_run(CASES / "config.toml", CASES / "garbled", date="2026-12-22")


def test_run_that_hides_its_core_netlist_fails():
    # the garbled folder has no netlists, so nothing shows whether csa_core was extracted
    config = load_config(CASES / "config.toml")
    with pytest.raises(MeasurementError):
        extracted_cells(config, CASES / "garbled")


def test_written_file_names_its_generator_run_and_commit(tmp_path):
    out = tmp_path / "table.rst"
    main(["--commit", "c202791", "--out", str(out), f"{CASES / 'config.toml'}={CASES / 'run'}"])
    text = out.read_text()
    assert text.startswith(".. generated by tsukra/datasheet.py")
    assert "commit c202791" in text.splitlines()[2]
    assert "tests/cases/datasheet/run" in text.splitlines()[2]
