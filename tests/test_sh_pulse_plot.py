from pathlib import Path

import pytest

from tsukra.fit import MeasurementError
from tsukra.sh_pulse_plot import draw, read_run, read_waveform

CASES = Path(__file__).parent / "cases" / "sh_pulse"


def test_run_known_answer():
    pulse = read_run(CASES / "good")
    assert (pulse.corner, pulse.process, pulse.vdd, pulse.temp) == ("slow_cold", "ss, res high, cap high", "1.62", "-20")
    assert pulse.code == 14
    assert pulse.base_v == pytest.approx(0.2066)
    assert pulse.times_s[2] == pytest.approx(1.16e-6)
    assert pulse.sh_v[2] - pulse.base_v == pytest.approx(0.3978)
    assert pulse.extracted


def test_run_without_its_code_fails():
    with pytest.raises(MeasurementError):
        read_run(CASES / "no_code")


def test_folder_without_a_run_fails():
    with pytest.raises(MeasurementError):
        read_run(CASES / "nothing_here")


@pytest.mark.parametrize("case", ["waveform_garbled.txt", "waveform_time_falls.txt", "waveform_short.txt",
                                  "waveform_missing.txt"])
def test_bad_waveform_fails(case):
    with pytest.raises(MeasurementError):
        read_waveform(CASES / case)


def test_plot_says_what_made_it(tmp_path):
    out = tmp_path / "sh_pulse.png"
    note = draw([read_run(CASES / "good")], out, "0123abc")
    assert out.stat().st_size > 1000
    assert "tsukra/sh_pulse_plot.py" in note and "commit 0123abc" in note and "extracted csa_core" in note
