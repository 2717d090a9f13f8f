import json
import shutil
from pathlib import Path

import pytest

from tsukra.collect import (check_row, gather, main, read_csv, read_part, read_written, summary_leakage,
                            summary_linearity, summary_rate, summary_trim_curve)
from tsukra.fit import MeasurementError
from tsukra.sweeps import COLUMNS

CASES = Path(__file__).parent / "cases"
RUNS = CASES / "sweep_runs"
WRITTEN = CASES / "written"


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    return runs


def row_of(name, **values):
    row = {column: "" for column in COLUMNS[name]}
    row.update(values)
    return row


def test_parts_of_every_corner():
    rows, notes = gather(RUNS, "leakage")
    assert [row["corner"] for row in rows] == ["tt"] * 3 + ["slow_cold"] * 3 + ["fast_hot"]
    assert rows[2]["gain_mv_fc"] == pytest.approx(24.5)
    assert rows[4]["failure"].startswith("MeasurementError: ngspice failed")
    assert notes == ["tt: the transistors' trim search at 27 C and 1.8 V chose code 8"]


def test_garbled_part_becomes_a_failed_row():
    rows, _ = read_part(RUNS, "leakage", "fast_hot")
    assert len(rows) == 1 and rows[0]["corner"] == "fast_hot"
    assert rows[0]["failure"].startswith("JSONDecodeError")


def test_missing_part_names_the_last_log_line(tmp_path):
    runs = copy_runs(tmp_path)
    (runs / "spec/leakage/fast_hot/part.json").unlink()
    rows, _ = read_part(runs, "leakage", "fast_hot")
    assert "no part.json" in rows[0]["failure"] and "search_15" in rows[0]["failure"]
    rows, _ = read_part(runs, "rate", "tt")
    assert "no part.json" in rows[0]["failure"]


def test_part_of_another_corner_fails(tmp_path):
    runs = copy_runs(tmp_path)
    shutil.copy(runs / "spec/leakage/tt/part.json", runs / "spec/leakage/slow_cold/part.json")
    rows, _ = read_part(runs, "leakage", "slow_cold")
    assert len(rows) == 1 and "not the leakage part of slow_cold" in rows[0]["failure"]


def test_row_checks():
    good = row_of("leakage", corner="tt", source="extracted core", code=8, leak_na=10, sh_base_mv=290.0,
                  out_base_mv=300.0, held_16fc_mv=400.0, gain_mv_fc=25.0, failure="")
    assert check_row("leakage", dict(good), "tt") == good
    with pytest.raises(MeasurementError):
        check_row("leakage", dict(good, gain_mv_fc="25.0"), "tt")
    with pytest.raises(MeasurementError):
        check_row("leakage", dict(good, gain_mv_fc=float("nan")), "tt")
    with pytest.raises(MeasurementError):
        check_row("leakage", dict(good, gain_mv_fc=""), "tt")
    with pytest.raises(MeasurementError):
        check_row("leakage", dict(good, extra=1), "tt")
    with pytest.raises(MeasurementError):
        check_row("leakage", dict(good), "fast_hot")
    assert check_row("leakage", dict(good, gain_mv_fc="", failure="timed out"), "tt")["failure"] == "timed out"


def test_every_text_column_is_read_as_text():
    rows = rate_rows("tt", {2.0: 0.1}, {300: 1.0}, {300: 1.0}, cycle="designed")
    for row in rows:
        assert check_row("rate", dict(row, corner="tt", failure=""), "tt")["cycle"] in ("benches", "designed")
    row = row_of("trim_curve", corner="tt", source="model", temp_c=27, vdd_v=1.8, code=8, figure="slope",
                  gain_mv_fc=25.0, failure="")
    assert check_row("trim_curve", row, "tt")["figure"] == "slope"


def test_leakage_summary_known_slopes():
    rows, _ = gather(RUNS, "leakage")
    tt, slow_cold, fast_hot = summary_leakage(rows)
    assert "baseline slope 5.00 mV/nA" in tt
    assert "held slope -0.0429 %/nA" in tt
    assert "0 nA 240 mV and 400.0 mV, 10 nA 290 mV and 400.0 mV, 50 nA 490 mV and 392.0 mV" in tt
    assert "baseline slope 4.00 mV/nA" in slow_cold
    assert fast_hot == "fast_hot: too few points"


def rate_rows(corner, seconds, full_scale, rail, cycle="benches"):
    rows = [row_of("rate", corner=corner, source="extracted core", cycle=cycle, kind="lone", out_mv=400.0)]
    rows += [row_of("rate", corner=corner, source="extracted core", cycle=cycle, kind="second", spacing_us=spacing,
                    out_mv=400.0 + error, deviation_mv=error) for spacing, error in seconds.items()]
    for kind, errors in (("reset_full_scale", full_scale), ("reset_rail", rail)):
        rows += [row_of("rate", corner=corner, source="extracted core", cycle="benches", kind=kind, reset_ns=width,
                        out_mv=error, deviation_mv=error) for width, error in errors.items()]
    return rows


def test_rate_summary_picks_the_worst_reset_either_way():
    seconds = {2.0: 0.1, 1.54: -0.5, 1.3: -2.0, 1.2: 20.0}
    rows = rate_rows("tt", seconds, {200: 40.0, 250: 2.0, 300: -0.4}, {200: 30.0, 250: 5.0, 300: -1.0})
    rows += rate_rows("slow_cold", seconds, {200: 50.0, 250: 9.0, 300: 1.0}, {200: 30.0, 250: 2.0, 300: 1.0})
    rows += rate_rows("fast_hot", {2.0: 0.1, 1.54: -0.5, 1.3: -4.0}, {200: 2.0, 250: 1.0}, {200: 2.0, 250: 1.0})
    tt, slow_cold, fast_hot, cycle = summary_rate(rows)
    assert "benches cycle, lone 16 fC 400.0 mV, second event at 1.54 us -0.50 mV, every spacing from 1.3 us" in tt
    assert "reset from full scale 250 ns; reset from the rail 300 ns; worst 300 ns" in tt
    assert "reset from full scale 300 ns; reset from the rail 250 ns; worst 300 ns" in slow_cold
    assert "every spacing from 1.54 us" in fast_hot and "worst 200 ns" in fast_hot
    assert "at least 300 ns" in cycle
    assert "in the benches cycle (300 ns reset) every corner meets second events from 1.54 us" in cycle


def test_rate_summary_reports_the_empty_cycle():
    rows = rate_rows("tt", {2.0: 0.1, 1.54: -0.5}, {300: 1.0}, {300: 1.0})
    rows.append(row_of("rate", corner="tt", source="extracted core", cycle="benches", kind="idle", spacing_us=1.54,
                       reset_ns=300, out_mv=5.0, failure=""))
    rows.append(row_of("rate", corner="tt", source="extracted core", cycle="benches", kind="empty", spacing_us=1.54,
                       reset_ns=300, out_mv=73.0, deviation_mv=68.0, failure=""))
    assert ("every spacing from 1.54 us within 3.1 mV, an empty cycle after full scale samples OUT +68.0 mV from "
            "one after no event;") in summary_rate(rows)[0]


def test_rate_summary_keeps_the_cycles_apart():
    rows = rate_rows("tt", {2.0: 0.1, 1.54: -0.5, 1.3: -2.0}, {300: 1.0}, {300: 1.0})
    rows += rate_rows("tt", {2.0: 0.1, 1.54: -9.0, 1.3: -2.0}, {}, {}, cycle="designed")
    line = summary_rate(rows)[0]
    assert "benches cycle, lone 16 fC 400.0 mV, second event at 1.54 us -0.50 mV, every spacing from 1.3 us" in line
    assert "designed cycle, lone 16 fC 400.0 mV, second event at 1.54 us -9.00 mV, every spacing from 2 us" in line


def test_cycle_takes_the_worst_corner_in_either_order():
    fast = {2.0: 0.1, 1.54: -0.5, 1.3: -2.0}
    slow = {2.0: 0.1, 1.54: -0.5, 1.3: -4.0}
    for first, last in ((slow, fast), (fast, slow)):
        rows = rate_rows("tt", first, {100: 9.0, 300: 1.0}, {100: 9.0, 300: 1.0})
        rows += rate_rows("slow_cold", fast, {100: 9.0, 600: 1.0}, {100: 9.0, 600: 1.0})
        rows += rate_rows("fast_hot", last, {100: 9.0, 200: 1.0}, {100: 9.0, 200: 1.0})
        cycle = summary_rate(rows)[-1]
        assert "at least 600 ns" in cycle and "from 1.54 us apart" in cycle


def test_a_reset_met_at_the_shortest_width_run_claims_no_need():
    seconds = {2.0: 0.1, 1.54: -0.5}
    rows = rate_rows("tt", seconds, {25: 1.3, 50: 0.7}, {25: 0.5, 50: 0.0})
    rows += rate_rows("slow_cold", seconds, {25: 2.1, 50: 1.7}, {25: 0.2, 50: 0.0})
    rows += rate_rows("fast_hot", seconds, {25: 0.2, 50: 0.1}, {25: 0.1, 50: 0.0})
    lines = summary_rate(rows)
    assert "reset from full scale 25 ns or less, the shortest width run;" in lines[0]
    assert "at least" not in lines[-1]
    assert lines[-1].startswith("cycle: every corner resets from full scale and from the rail within 3.1 mV at "
                                "25 ns, the shortest width run")


def test_rate_summary_with_a_failed_reset():
    rows = rate_rows("tt", {2.0: 0.1}, {200: 40.0, 300: 4.0}, {200: 30.0, 300: 1.0})
    rows[-1]["failure"], rows[-1]["deviation_mv"] = "timed out", ""
    lines = summary_rate(rows)
    assert "reset from full scale not within 3.1 mV at 300 ns" in lines[0]
    assert "worst not met" in lines[0]
    assert lines[-1].startswith("cycle: a reset width was not met at every corner; in the benches cycle")
    assert "not every corner has a spacing within 3.1 mV" in lines[-1]


def test_collector_writes_both_files_and_keeps_failures(tmp_path):
    doc = tmp_path / "doc"
    status = main(["leakage", str(RUNS), "--command", "signoff sim benches/sweeps.toml leakage", "--seconds", "12",
                   "--doc", str(doc)])
    assert status == 1
    comments, rows = read_csv(doc / "leakage.csv")
    assert comments[0].startswith("# generated by python3 -m tsukra.collect leakage")
    assert any(line.startswith("# command: signoff sim benches/sweeps.toml leakage, 12 s") for line in comments)
    assert any(line.startswith("# date: ") for line in comments)
    assert any(line.startswith("# commit: ") for line in comments)
    assert any("source column: model" in line for line in comments)
    assert any(line == "# failed points: 2 of 7, each kept as a row with its failure" for line in comments)
    assert len(rows) == 7 and list(rows[0]) == COLUMNS["leakage"]
    assert rows[4]["failure"].startswith("MeasurementError") and rows[4]["gain_mv_fc"] == ""
    assert rows[6]["corner"] == "fast_hot" and rows[6]["failure"]
    png = doc / "leakage.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 80_000


def test_collector_refuses_an_unknown_target(tmp_path):
    with pytest.raises(SystemExit):
        main(["noise", str(RUNS), "--command", "x", "--seconds", "1", "--doc", str(tmp_path)])


def test_collector_needs_the_command(tmp_path):
    with pytest.raises(SystemExit):
        main(["leakage", str(RUNS), "--seconds", "1", "--doc", str(tmp_path)])


def test_case_parts_are_valid_json_where_meant():
    json.loads((RUNS / "spec/leakage/tt/part.json").read_text())
    with pytest.raises(ValueError):
        json.loads((RUNS / "spec/leakage/fast_hot/part.json").read_text())


def test_linearity_summary_known_bow():
    rows = []
    for corner in ("tt", "slow_cold", "fast_hot"):
        for charge in (1.0, 4.0, 18.0, 32.0, 40.0):
            bow = 6.0 if charge == 18.0 else 0.0
            rows.append(row_of("linearity", corner=corner, source="model", code=8, charge_fc=charge,
                               held_mv=25.0 * charge + bow, failure=""))
    rows.append(row_of("linearity", corner="tt", source="extracted core", code=8, charge_fc=4.0, held_mv=100.0,
                       failure=""))
    lines = summary_linearity(rows)
    assert lines[0].startswith("tt: model code 8, slope 25.000 mV/fC, INL 4.00 mV over 4 to 32 fC;")
    assert lines[1] == "slow_cold: model code 8, slope 25.000 mV/fC, INL 4.00 mV over 4 to 32 fC;"


def test_trim_curve_summary_spread_and_step():
    rows = []
    for corner, mid in (("tt", 25.0), ("slow_cold", 21.25), ("fast_hot", 29.0)):
        for code in range(16):
            gain = mid * 1.02 ** (code - 8)
            for source in ("model", "extracted core"):
                rows.append(row_of("trim_curve", corner=corner, source=source, temp_c=27, vdd_v=1.8, code=code,
                                   figure="shot_32fc", gain_mv_fc=gain, failure=""))
    slopes, model, transistors = summary_trim_curve(rows)
    assert slopes.endswith("too few corners for the untrimmed spread")
    assert "an untrimmed spread of -15.0% to +16.0% against tt" in transistors
    assert "a code step is 2.00% to 2.00%" in transistors
    assert model.startswith("model, 32 fC at 27 C and 1.8 V: code 8 gives tt 25.00, slow_cold 21.25, fast_hot 29.00")


def test_written_sweep_reads_back_with_its_numbers():
    rows, commit, date = read_written(WRITTEN / "leakage.csv", "leakage")
    assert (commit, date) == ("0123abc", "2026-12-23 02:29 UTC")
    assert [row["corner"] for row in rows] == ["tt", "tt", "slow_cold", "slow_cold", "fast_hot"]
    assert rows[1]["held_16fc_mv"] == 398.0 and rows[1]["out_base_mv"] == 300.0 and rows[1]["code"] == 8
    assert rows[3]["failure"].startswith("MeasurementError") and rows[3]["held_16fc_mv"] == ""


@pytest.mark.parametrize("case", ["garbled_number.csv", "no_commit.csv", "wrong_columns.csv", "short_row.csv",
                                  "unknown_corner.csv", "no_rows.csv", "missing.csv"])
def test_bad_written_sweep_fails(case):
    with pytest.raises(MeasurementError):
        read_written(WRITTEN / case, "leakage")


def test_written_sweep_of_another_target_fails():
    with pytest.raises(MeasurementError):
        read_written(WRITTEN / "leakage.csv", "rate")


def test_leakage_plot_shows_the_held_peak_above_out(tmp_path, monkeypatch):
    import matplotlib.figure

    drawn = []
    monkeypatch.setattr(matplotlib.figure.Figure, "savefig", lambda figure, *args, **kwargs: drawn.append(figure))
    shutil.copy(WRITTEN / "leakage.csv", tmp_path / "leakage.csv")
    assert main(["leakage", "--redraw", "--doc", str(tmp_path)]) == 0
    left, right = drawn[0].axes
    assert "above OUT" in right.get_ylabel()
    fast_hot = [line for line in right.get_lines() if line.get_label() == "fast_hot"][0]
    assert list(fast_hot.get_ydata()) == [380.8]
    tt = [line for line in left.get_lines() if line.get_label() == "tt"][0]
    assert list(tt.get_xdata()) == [0.0, 10.0] and list(tt.get_ydata()) == [240.0, 290.0]
    footer = drawn[0].texts[0].get_text()
    assert "--redraw from leakage.csv" in footer and "commit 0123abc, 2026-12-23 02:29 UTC" in footer


def test_redraw_writes_a_small_png(tmp_path):
    shutil.copy(WRITTEN / "leakage.csv", tmp_path / "leakage.csv")
    assert main(["leakage", "--redraw", "--doc", str(tmp_path)]) == 0
    png = tmp_path / "leakage.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 80_000


def test_redraw_takes_no_run(tmp_path):
    with pytest.raises(SystemExit):
        main(["leakage", str(RUNS), "--redraw", "--doc", str(tmp_path)])
    with pytest.raises(MeasurementError):
        main(["leakage", "--redraw", "--doc", str(tmp_path)])
