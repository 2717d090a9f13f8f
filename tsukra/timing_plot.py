"""Draws doc/timing.png from the timing run of `make timing-diagram`."""

import argparse
import datetime
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from tsukra.fit import MeasurementError
from tsukra.sh_pulse_plot import CONDITIONS, figures

PULSE_START_S = 1e-6
COLUMNS = ["time", "v(xdut.sh)", "v(vth)", "v(event)", "v(hold)", "v(reset)", "v(out)"]
SIGNALS = ["sh", "vth", "event", "hold", "reset", "out"]


@dataclass
class Timing:
    process: str
    vdd: str
    temp: str
    code: int
    times_s: list
    levels: dict
    event_rise_ns: float
    event_fall_ns: float
    held_mv: float
    date: str
    extracted: bool


def read_waveforms(path):
    """Time and the six signals of the deck's wrdata file, as lists keyed by signal."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not lines or lines[0].split() != COLUMNS:
        raise MeasurementError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    times = []
    levels = {name: [] for name in SIGNALS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{path}:{number}: expected {len(COLUMNS)} columns: {line.strip()}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: not finite: {line.strip()}")
        if times and values[0] <= times[-1]:
            raise MeasurementError(f"{path}:{number}: time does not rise")
        times.append(values[0])
        for name, value in zip(SIGNALS, values[1:]):
            levels[name].append(value)
    if len(times) < 3 or times[-1] < PULSE_START_S + 1e-6:
        raise MeasurementError(f"{path} ends before the hold of the event")
    return times, levels


def read_run(folder):
    """The one timing run under a `signoff sim --out` folder."""
    runs = sorted(Path(folder).glob("spec/timing/*/timing.txt"))
    if len(runs) != 1:
        raise MeasurementError(f"{folder} holds {len(runs)} timing waveforms, not one")
    run = runs[0].parent
    try:
        title = (run / "run.sp").read_text().splitlines()[0]
        log = (run / "run.log").read_text()
        deck = (run / "run.sp").read_text()
    except (OSError, IndexError) as error:
        raise MeasurementError(f"cannot read the deck or log in {run}: {error}") from None
    conditions = CONDITIONS.match(title.strip())
    if not conditions:
        raise MeasurementError(f"{run / 'run.sp'} does not name its process, supply and temperature: {title}")
    values = figures(log)
    for name in ("event_rise_ns", "event_fall_ns", "held_mv"):
        if name not in values:
            raise MeasurementError(f"{run / 'run.log'} has no {name} line")
    code = next((line.split("code=")[1].split()[0] for line in deck.splitlines()
                 if line.startswith(".param") and "code=" in line), None)
    if code is None or not code.isdigit() or int(code) not in range(16):
        raise MeasurementError(f"{run / 'run.sp'} sets no trim code from 0 to 15")

    times, levels = read_waveforms(runs[0])
    stamp = datetime.datetime.fromtimestamp(runs[0].stat().st_mtime, datetime.timezone.utc)
    process = conditions["process"] + (f", {conditions['passives']}" if conditions["passives"] else "")
    extracted = (Path(folder) / "netlists" / "csa_core.spice").is_file()
    return Timing(process, conditions["vdd"], conditions["temp"], int(code), times, levels,
                  values["event_rise_ns"], values["event_fall_ns"], values["held_mv"],
                  stamp.strftime("%Y-%m-%d"), extracted)


def draw(timing, out, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times_ns = [(time - PULSE_START_S) * 1e9 for time in timing.times_s]
    figure, (analog, logic) = plt.subplots(2, 1, figsize=(7.0, 5.0), sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    for name, label, colour in (("sh", "SH", "tab:blue"), ("vth", "VTH", "tab:orange"), ("out", "OUT", "tab:green")):
        analog.plot(times_ns, timing.levels[name], color=colour, linewidth=1.2, label=label)
    analog.set_ylabel("level (V)")
    analog.legend(fontsize=8, loc="upper right")

    # logic traces stacked one above the other, each scaled to its own supply
    supply = float(timing.vdd)
    for offset, (name, label) in enumerate((("reset", "RESET"), ("hold", "HOLD"), ("event", "EVENT"))):
        logic.plot(times_ns, [offset * 1.5 + level / supply for level in timing.levels[name]], color="0.2",
                   linewidth=1.0)
        logic.text(times_ns[0] - 30, offset * 1.5 + 0.5, label, ha="right", va="center", fontsize=8)
    logic.set_yticks([])
    logic.set_xlabel("time from the start of the charge pulse (ns)")
    for axis in (analog, logic):
        axis.grid(True, linewidth=0.4, alpha=0.5)
    analog.set_xlim(times_ns[0], times_ns[-1])
    analog.set_title(f"One 16 fC event at {timing.process}, {timing.vdd} V, {timing.temp} C, code {timing.code}: "
                     f"EVENT {timing.event_rise_ns:.0f} to {timing.event_fall_ns:.0f} ns, held "
                     f"{timing.held_mv:.1f} mV", fontsize=9)

    core = "extracted csa_core" if timing.extracted else "schematic csa_core"
    note = (f"generated by tsukra/timing_plot.py (make timing-diagram) from signoff sim benches/plots.toml timing,\n"
            f"commit {commit}, {timing.date}, schematic channel with the {core}")
    figure.text(0.01, 0.01, note, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0.04, 0.06, 1, 1))
    figure.savefig(out, dpi=80, metadata={"Software": "tsukra/timing_plot.py", "Description": note.replace("\n", " ")})
    plt.close(figure)
    return note


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsukra.timing_plot")
    parser.add_argument("--commit", required=True)
    parser.add_argument("out")
    parser.add_argument("run", help="--out folder of signoff sim")
    arguments = parser.parse_args(argv)
    timing = read_run(arguments.run)
    draw(timing, arguments.out, arguments.commit)
    print(f"EVENT from {timing.event_rise_ns:.1f} to {timing.event_fall_ns:.1f} ns after the charge, "
          f"held {timing.held_mv:.1f} mV")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"timing plot failed: {error}", file=sys.stderr)
        sys.exit(1)
