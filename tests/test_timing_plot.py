import shutil
from pathlib import Path

import pytest

from tsukra.fit import MeasurementError
from tsukra.timing_plot import draw, read_run, read_waveforms

CASES = Path(__file__).parent / "cases" / "timing"


def test_run_known_answer():
    timing = read_run(CASES / "good")
    assert (timing.process, timing.vdd, timing.temp, timing.code) == ("ss, res high, cap high", "1.62", "-20", 14)
    assert (timing.event_rise_ns, timing.event_fall_ns) == (69.609, 377.937)
    assert timing.held_mv == pytest.approx(398.394)
    assert timing.times_s[3] == pytest.approx(1.132e-6)
    assert timing.levels["sh"][3] == pytest.approx(0.69) and timing.levels["out"][3] == pytest.approx(0.695)
    assert timing.levels["event"][3] == pytest.approx(1.8) and timing.levels["hold"][3] == 0.0
    assert timing.levels["hold"][5] == pytest.approx(1.8) and timing.levels["reset"][0] == pytest.approx(1.8)
    assert timing.levels["vth"][0] == pytest.approx(0.3612)
    assert timing.extracted


def test_run_without_its_code_fails():
    with pytest.raises(MeasurementError):
        read_run(CASES / "no_code")


def test_run_without_a_figure_fails(tmp_path):
    shutil.copytree(CASES / "good", tmp_path / "run")
    log = tmp_path / "run/spec/timing/tt/run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("held_mv")))
    with pytest.raises(MeasurementError):
        read_run(tmp_path / "run")


def test_folder_without_a_run_fails():
    with pytest.raises(MeasurementError):
        read_run(CASES / "nothing_here")


@pytest.mark.parametrize("case", ["waveform_garbled.txt", "waveform_time_falls.txt", "waveform_short.txt",
                                  "waveform_wrong_columns.txt", "waveform_missing.txt"])
def test_bad_waveform_fails(case):
    with pytest.raises(MeasurementError):
        read_waveforms(CASES / case)


def test_plot_says_what_made_it(tmp_path):
    out = tmp_path / "timing.png"
    note = draw(read_run(CASES / "good"), out, "0123abc")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 80_000
    assert "tsukra/timing_plot.py" in note and "commit 0123abc" in note and "extracted csa_core" in note
