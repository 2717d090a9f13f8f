"""Draws doc/sh_pulse.png from the sh_pulse runs of `make sh-pulse`."""

import argparse
import datetime
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tsukra.fit import MeasurementError

PULSE_START_S = 1e-6
CHARGE_FC = 16
CONDITIONS = re.compile(r"^\* run at (?P<process>\w+), (?P<vdd>[\d.]+) V, (?P<temp>-?[\d.]+) C(, (?P<passives>.*))?$")
FOLDER = re.compile(r"^(?P<corner>\w+?)_code_[\d.]+$")
FIGURE = re.compile(r"^(?P<name>[a-z_]+) = (?P<value>\S+)\s*$")


@dataclass
class Pulse:
    corner: str
    process: str
    vdd: str
    temp: str
    code: int
    base_v: float
    times_s: list
    sh_v: list
    date: str
    extracted: bool


def read_waveform(path):
    """Time and SH columns of the deck's wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not lines or lines[0].split() != ["time", "v(xdut.sh)"]:
        raise MeasurementError(f"{path} does not start with the columns time and v(xdut.sh)")
    times, levels = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected two columns: {line.strip()}")
        try:
            time, level = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not (math.isfinite(time) and math.isfinite(level)):
            raise MeasurementError(f"{path}:{number}: not finite: {line.strip()}")
        if times and time <= times[-1]:
            raise MeasurementError(f"{path}:{number}: time does not rise")
        times.append(time)
        levels.append(level)
    if len(times) < 3 or times[-1] < PULSE_START_S:
        raise MeasurementError(f"{path} ends before the charge pulse")
    return times, levels


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group("name")] = float(match.group("value"))
            except ValueError:
                raise MeasurementError(f"unparsed figure line: {line.strip()}") from None
    return values


def read_run(folder):
    """The one sh_pulse run under a `signoff sim --out` folder."""
    runs = sorted(Path(folder).glob("spec/sh_pulse/*/sh_pulse.txt"))
    if len(runs) != 1:
        raise MeasurementError(f"{folder} holds {len(runs)} sh_pulse waveforms, not one")
    run = runs[0].parent
    try:
        title = (run / "run.sp").read_text().splitlines()[0]
        log = (run / "run.log").read_text()
    except (OSError, IndexError) as error:
        raise MeasurementError(f"cannot read the deck or log in {run}: {error}") from None
    conditions = CONDITIONS.match(title.strip())
    if not conditions:
        raise MeasurementError(f"{run / 'run.sp'} does not name its process, supply and temperature: {title}")
    corner = FOLDER.match(run.name)
    if not corner:
        raise MeasurementError(f"{run} is not named after a corner and a code")
    process = conditions["process"] + (f", {conditions['passives']}" if conditions["passives"] else "")
    values = figures(log)
    for name in ("code", "sh_base_v"):
        if name not in values:
            raise MeasurementError(f"{run / 'run.log'} has no {name} line")
    if values["code"] not in range(16):
        raise MeasurementError(f"code {values['code']} is outside 0 to 15")

    times, levels = read_waveform(runs[0])
    stamp = datetime.datetime.fromtimestamp(runs[0].stat().st_mtime, datetime.timezone.utc)
    extracted = (Path(folder) / "netlists" / "csa_core.spice").is_file()
    return Pulse(corner["corner"], process, conditions["vdd"], conditions["temp"], int(values["code"]),
                 values["sh_base_v"], times, levels, stamp.strftime("%Y-%m-%d"), extracted)


def draw(pulses, out, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.0, 4.0), dpi=100)
    for pulse in pulses:
        times_ns = [(time - PULSE_START_S) * 1e9 for time in pulse.times_s]
        above_mv = [(level - pulse.base_v) * 1e3 for level in pulse.sh_v]
        process = "" if pulse.process == pulse.corner else f" ({pulse.process})"
        label = (f"{pulse.corner}{process}, {pulse.vdd} V, {pulse.temp} C, code {pulse.code}, "
                 f"baseline {pulse.base_v * 1e3:.0f} mV")
        axes.plot(times_ns, above_mv, linewidth=1.2, label=label)
    axes.set_xlim(-100, 1000)
    axes.set_xlabel("time from the start of the charge pulse (ns)")
    axes.set_ylabel("SH above its baseline (mV)")
    axes.set_title(f"Shaper output for {CHARGE_FC} fC at each corner's trim code", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7.5, loc="upper right")

    core = "extracted csa_core" if all(pulse.extracted for pulse in pulses) else "schematic csa_core"
    dates = ", ".join(sorted({pulse.date for pulse in pulses}))
    note = (f"generated by tsukra/sh_pulse_plot.py (make sh-pulse) from signoff sim benches/plots.toml sh_pulse,\n"
            f"commit {commit}, {dates}, schematic channel with the {core}")
    figure.text(0.01, 0.01, note, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(out, metadata={"Software": "tsukra/sh_pulse_plot.py", "Description": note.replace("\n", " ")})
    plt.close(figure)
    return note


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsukra.sh_pulse_plot")
    parser.add_argument("--commit", required=True)
    parser.add_argument("out")
    parser.add_argument("runs", nargs="+", help="--out folders of signoff sim, one a corner")
    arguments = parser.parse_args(argv)
    pulses = [read_run(folder) for folder in arguments.runs]
    draw(pulses, arguments.out, arguments.commit)
    for pulse in pulses:
        print(f"{pulse.corner}: code {pulse.code}, baseline {pulse.base_v:.4f} V")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"sh pulse plot failed: {error}", file=sys.stderr)
        sys.exit(1)
