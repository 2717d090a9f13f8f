"""Gathers the corners' parts of a long sweep into doc/NAME.csv and doc/NAME.png."""

import argparse
import csv
import datetime
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from tsukra.fit import MeasurementError
from tsukra.sweeps import (COLUMNS, CYCLES, FIT_HIGH_FC, FIT_LOW_FC, LSB_MV, fit_residuals, longest_width,
                           shortest_met, slope_per, spread_pct)

CORNERS = ["tt", "slow_cold", "fast_hot"]
CORNER_COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
REFERENCE_CYCLE_US = 1.54

VALUES = {
    "linearity": ["held_mv"],
    "trim_curve": ["gain_mv_fc"],
    "enc_cdet": ["enc_e"],
    "rate": ["out_mv"],
    "leakage": ["sh_base_mv", "out_base_mv", "held_16fc_mv", "gain_mv_fc"],
}

TEXT_COLUMNS = {"corner", "source", "cycle", "kind", "figure", "failure"}

MEANINGS = {
    "linearity": [
        "held_mv: held peak above the baseline at the corner's own supply and temperature, at the code in column code",
        "residual_mv: model rows from the model's best-fit line over 4 to 32 fC; transistor rows from the line "
        "through their own three points",
        "code: the model's code; transistor rows run at that code (the notes give the transistors' own search)",
    ],
    "trim_curve": [
        "figure slope: best-fit slope over 4 to 32 fC at the corner's own supply and temperature",
        "figure shot_32fc: held peak of one 32 fC event over 32 fC at 27 C and 1.8 V, the trim search's own figure",
    ],
    "enc_cdet": [
        "enc_e: equivalent noise charge in electrons rms; transistor rows are the noise bench (an estimate from "
        ".noise at SH over the transient's peak per electron) with cdet replaced, at code 8 as that bench",
        "model rows: the model's ENC from its noise densities with the CR-RC weighting",
    ],
    "rate": [
        "kind lone: a 16 fC event alone in the cycle named, out_mv its held peak above the baseline",
        "kind second: a 16 fC event at spacing_us after a 32 fC one in the cycle named, out_mv its held peak "
        "above the baseline taken before the first event, deviation against the lone event of that cycle",
        "kind idle: a cycle with no event spacing_us after no event, out_mv OUT at its SAR sample less the "
        "baseline, which is the hold's own step",
        "kind empty: the same cycle after a 32 fC event, deviation against the idle one, which is what the reset "
        "left",
        "kind reset_full_scale: a held 32 fC peak reset for reset_ns, out_mv OUT 680 ns after reset is released "
        "less the baseline before the event",
        "kind reset_rail: the hold capacitor starts at VDD with the charger off, then the same reset and reading, "
        "against the full-scale shots' baseline",
    ],
    "leakage": [
        "sh_base_mv and out_base_mv: SH and OUT 20 ns before the 16 fC event, 680 ns after reset is released",
        "held_16fc_mv: held peak above the OUT baseline, gain_mv_fc that over 16 fC, at the code that the trim "
        "search chose with the design's 10 nA; unlike the best-fit slope it carries the transfer's intercept",
    ],
}

CYCLE_NOTE = [
    "benches cycle, the timing of every bench of the channel: charge at t0 (50 ns pulse), SH peak near "
    "t0 + 135 ns, hold asserted at t0 + 600 ns, SAR sample read at t0 + 900 ns, hold released and reset "
    "asserted at t0 + 1000 ns for 300 ns, then tracking until the next event (the channel bench spaces its "
    "events 2 us apart)",
    "designed cycle: hold asserted at t0 + 300 ns, SAR sample read at t0 + 600 ns (the benches' 300 ns of hold "
    "before the sample), hold released and reset asserted at t0 + 620 ns for 650 ns, which covers the widest "
    "reset that a corner needs, then tracking until the next event",
]


def bench_name(target):
    return target.replace("-", "_")


def source_commit(root):
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True).stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc").strip()
    return commit + (" with uncommitted changes to the sources" if changed else "")


def read_part(runs, name, corner):
    """One corner's rows, or a single row that says why there are none."""
    folder = Path(runs) / "spec" / name / corner
    path = folder / "part.json"
    try:
        if not path.exists():
            log = folder / "command.log"
            last = log.read_text().strip().splitlines()[-1:] if log.exists() else []
            raise MeasurementError(f"no part.json in {folder}" + (f" (last log line: {last[0]})" if last else ""))
        part = json.loads(path.read_text())
        if not isinstance(part, dict) or part.get("sweep") != name or part.get("corner") != corner:
            raise MeasurementError(f"{path} is not the {name} part of {corner}")
        rows = [check_row(name, row, corner) for row in part.get("rows", [])]
        if not rows:
            raise MeasurementError(f"{path} holds no rows")
        notes = part.get("notes", [])
        if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
            raise MeasurementError(f"{path} has garbled notes")
        return rows, notes
    except (MeasurementError, ValueError, OSError) as error:
        row = {column: "" for column in COLUMNS[name]}
        row.update(corner=corner, failure=f"{type(error).__name__}: {error}")
        return [row], []


def check_row(name, row, corner):
    if not isinstance(row, dict) or set(row) != set(COLUMNS[name]):
        raise MeasurementError(f"a {name} row lacks or adds columns: {row}")
    if row["corner"] != corner:
        raise MeasurementError(f"a row of {corner} names {row['corner']}")
    for column in COLUMNS[name]:
        value = row[column]
        if column in TEXT_COLUMNS or value == "":
            continue
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasurementError(f"{column} is not a finite number in {row}")
    if not row["failure"]:
        missing = [column for column in VALUES[name] if row[column] == ""]
        if missing:
            raise MeasurementError(f"a row without failure lacks {missing}: {row}")
    return row


def gather(runs, name):
    rows, notes = [], []
    for corner in CORNERS:
        corner_rows, corner_notes = read_part(runs, name, corner)
        rows += corner_rows
        notes += corner_notes
    return rows, notes


def good(rows, **match):
    return [row for row in rows if not row["failure"] and all(row[key] == value for key, value in match.items())]


def is_model(row):
    return row["source"] == "model"


# summaries, one line a corner or a figure

def summary_linearity(rows):
    lines = []
    for corner in CORNERS:
        model = [row for row in good(rows, corner=corner) if is_model(row)]
        transistors = [row for row in good(rows, corner=corner) if not is_model(row)]
        text = f"{corner}:"
        if model:
            charges = [row["charge_fc"] for row in model]
            peaks = [row["held_mv"] for row in model]
            slope, _, inl, _ = fit_residuals(charges, peaks)
            text += f" model code {model[0]['code']}, slope {slope:.3f} mV/fC, INL {inl:.2f} mV over 4 to 32 fC;"
            by_charge = dict(zip(charges, peaks))
            shots = [row["charge_fc"] for row in transistors]
            if len(transistors) == 3 and all(charge in by_charge for charge in shots):
                model_three = [by_charge[charge] for charge in shots]
                _, _, model_inl, _ = fit_residuals(shots, model_three)
                _, _, transistor_inl, _ = fit_residuals(shots, [row["held_mv"] for row in transistors])
                differences = ", ".join(f"{row['charge_fc']:g} fC {row['held_mv'] - by_charge[row['charge_fc']]:+.1f}"
                                        for row in transistors)
                text += (f" transistors less model {differences} mV; residual of the line through 4, 16 and 32 fC"
                         f" {model_inl:.2f} mV (model) against {transistor_inl:.2f} mV (transistors)")
        elif transistors:
            text += " no model; transistors " + ", ".join(f"{row['charge_fc']:g} fC {row['held_mv']:.1f} mV"
                                                         for row in transistors)
        else:
            text += " no result"
        lines.append(text)
    return lines


def summary_trim_curve(rows):
    lines = []
    for source, figure in (("model", "slope"), ("model", "shot_32fc"), ("transistors", "shot_32fc")):
        chosen = [row for row in good(rows, figure=figure) if is_model(row) == (source == "model")]
        mid = {row["corner"]: row["gain_mv_fc"] for row in chosen if row["code"] == 8}
        label = f"{source}, {'best-fit slope at the corner' if figure == 'slope' else '32 fC at 27 C and 1.8 V'}"
        if "tt" not in mid or len(mid) < 2:
            lines.append(f"{label}: too few corners for the untrimmed spread")
            continue
        low, high = spread_pct(mid)
        steps = []
        for corner in CORNERS:
            gains = sorted((row["code"], row["gain_mv_fc"]) for row in chosen if row["corner"] == corner)
            if len(gains) == 16:
                steps.append(100.0 * ((gains[15][1] / gains[0][1]) ** (1 / 15) - 1))
        values = ", ".join(f"{corner} {mid[corner]:.2f}" for corner in CORNERS if corner in mid)
        text = f"{label}: code 8 gives {values} mV/fC, an untrimmed spread of {low:+.1f}% to {high:+.1f}% against tt"
        if steps:
            text += f"; a code step is {min(steps):.2f}% to {max(steps):.2f}%"
        lines.append(text)
    return lines


def summary_enc_cdet(rows):
    lines = []
    for corner in CORNERS:
        parts = []
        for cdet in (10, 40, 80):
            model = [row["enc_e"] for row in good(rows, corner=corner, cdet_pf=cdet) if is_model(row)]
            transistors = [row["enc_e"] for row in good(rows, corner=corner, cdet_pf=cdet) if not is_model(row)]
            model_text = f"{model[0]:.0f}" if model else "none"
            transistor_text = f"{transistors[0]:.0f}" if transistors else "none"
            parts.append(f"{cdet} pF {model_text} (model) and {transistor_text} (transistors)")
        lines.append(f"{corner}: ENC " + ", ".join(parts) + " e- rms")
    return lines


def second_errors(rows, cycle):
    return {row["spacing_us"]: (None if row["failure"] else row["deviation_mv"])
            for row in rows if row["kind"] == "second" and row["cycle"] == cycle}


def reset_errors(rows, kind):
    return {row["reset_ns"]: (None if row["failure"] else row["deviation_mv"]) for row in rows if row["kind"] == kind}


def cycles_of(rows):
    return [cycle for cycle in CYCLES if any(row["kind"] == "second" and row["cycle"] == cycle for row in rows)]


def summary_rate(rows):
    lines = []
    for corner in CORNERS:
        corner_rows = [row for row in rows if row["corner"] == corner]
        text = f"{corner}:"
        for cycle in cycles_of(corner_rows):
            lone = good(corner_rows, kind="lone", cycle=cycle)
            errors = second_errors(corner_rows, cycle)
            text += f" {cycle} cycle, lone 16 fC " + (f"{lone[0]['out_mv']:.1f} mV" if lone else "failed")
            at_reference = errors.get(REFERENCE_CYCLE_US)
            text += f", second event at {REFERENCE_CYCLE_US} us "
            text += f"{at_reference:+.2f} mV" if at_reference is not None else "failed"
            shortest = shortest_met(errors)
            text += (f", every spacing from {shortest:g} us within {LSB_MV} mV" if shortest is not None
                     else f", no spacing within {LSB_MV} mV")
            empty = good(corner_rows, kind="empty", cycle=cycle)
            if empty:
                text += (f", an empty cycle after full scale samples OUT {empty[0]['deviation_mv']:+.1f} mV "
                         f"from one after no event")
            text += ";"
        widths = []
        for kind in ("reset_full_scale", "reset_rail"):
            errors = reset_errors(corner_rows, kind)
            if errors:
                width = shortest_met(errors)
                widths.append(width)
                start = "full scale" if kind == "reset_full_scale" else "the rail"
                floor = " or less, the shortest width run" if width == min(errors) else ""
                text += (f" reset from {start} {width:g} ns{floor};" if width is not None
                         else f" reset from {start} not within {LSB_MV} mV at {max(errors):g} ns;")
        if widths:
            worst = longest_width(widths)
            text += f" worst {worst:g} ns" if worst is not None else " worst not met"
        lines.append(text.rstrip(";"))
    lines.append(cycle_line(rows))
    return lines


def cycle_line(rows):
    """What every corner meets: the widest reset needed, and the spacing in each cycle."""
    widths = []
    at_floor = []
    spacings = {cycle: [] for cycle in cycles_of(rows)}
    for corner in CORNERS:
        corner_rows = [row for row in rows if row["corner"] == corner]
        for kind in ("reset_full_scale", "reset_rail"):
            errors = reset_errors(corner_rows, kind)
            widths.append(shortest_met(errors) if errors else None)
            at_floor.append(bool(errors) and widths[-1] == min(errors))
        for cycle in spacings:
            errors = second_errors(corner_rows, cycle)
            spacings[cycle].append(shortest_met(errors) if errors else None)
    width = longest_width(widths)
    if width is None:
        text = "cycle: a reset width was not met at every corner"
    elif all(at_floor):
        text = (f"cycle: every corner resets from full scale and from the rail within {LSB_MV} mV at "
                f"{width:g} ns, the shortest width run")
    else:
        text = f"cycle: every corner needs a reset of at least {width:g} ns from full scale and from the rail"
    for cycle, values in spacings.items():
        reset = CYCLES[cycle]["reset_ns"]
        if None in values:
            text += f"; in the {cycle} cycle ({reset} ns reset) not every corner has a spacing within {LSB_MV} mV"
        else:
            text += (f"; in the {cycle} cycle ({reset} ns reset) every corner meets second events from "
                     f"{max(values):g} us apart ({1000 / max(values):.0f} kHz)")
    return text


def summary_leakage(rows):
    lines = []
    for corner in CORNERS:
        points = sorted(good(rows, corner=corner), key=lambda row: row["leak_na"])
        if len(points) < 2:
            lines.append(f"{corner}: too few points")
            continue
        by_leak = {row["leak_na"]: row for row in points}
        parts = [f"{leak:g} nA {by_leak[leak]['sh_base_mv']:.0f} mV and {by_leak[leak]['held_16fc_mv']:.1f} mV"
                 for leak in (0, 10, 50) if leak in by_leak]
        leaks = [row["leak_na"] for row in points]
        base_slope = slope_per(leaks, [row["sh_base_mv"] for row in points])
        design = by_leak.get(10)
        text = (f"{corner}: SH baseline and held 16 fC above OUT's level " + ", ".join(parts)
                + f"; baseline slope {base_slope:.2f} mV/nA")
        if design:
            held_slope = slope_per(leaks, [100.0 * (row["held_16fc_mv"] / design["held_16fc_mv"] - 1) for row in points])
            text += f", held slope {held_slope:+.4f} %/nA"
        lines.append(text)
    return lines


SUMMARIES = {"linearity": summary_linearity, "trim_curve": summary_trim_curve, "enc_cdet": summary_enc_cdet,
             "rate": summary_rate, "leakage": summary_leakage}


def write_csv(path, name, rows, comments):
    with open(path, "w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS[name])
        for row in rows:
            writer.writerow([format_value(row[column]) for column in COLUMNS[name]])


def format_value(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


def read_csv(path):
    """The comment lines and the rows of a written sweep, for checks of the collector."""
    comments, body = [], []
    for line in Path(path).read_text().splitlines():
        (comments if line.startswith("#") else body).append(line)
    return comments, list(csv.DictReader(body))


def read_written(path, name):
    """Rows of a written sweep with their numbers, and the commit and date of its run."""
    try:
        comments, rows = read_csv(path)
        header = next(line for line in Path(path).read_text().splitlines() if not line.startswith("#"))
    except (OSError, StopIteration) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if header.split(",") != COLUMNS[name]:
        raise MeasurementError(f"{path} does not have the columns of {name}")
    stamps = {}
    for line in comments:
        key, separator, value = line.lstrip("# ").partition(": ")
        if separator and key in ("commit", "date"):
            stamps[key] = value.strip()
    if set(stamps) != {"commit", "date"}:
        raise MeasurementError(f"{path} does not name the commit and date of its run")
    if not rows:
        raise MeasurementError(f"{path} holds no rows")

    checked = []
    for number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise MeasurementError(f"{path}: row {number} has the wrong number of fields")
        if row["corner"] not in CORNERS:
            raise MeasurementError(f"{path}: row {number} names no corner of the sweep")
        for column in COLUMNS[name]:
            if column in TEXT_COLUMNS or row[column] == "":
                continue
            try:
                row[column] = float(row[column])
            except ValueError:
                raise MeasurementError(f"{path}: row {number} has {column} = {row[column]!r}") from None
        checked.append(check_row(name, row, row["corner"]))
    return checked, stamps["commit"], stamps["date"]


# plots

def plot(path, name, rows, footer):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if name == "linearity":
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
        for corner in CORNERS:
            colour = CORNER_COLOURS[corner]
            model = [row for row in good(rows, corner=corner) if is_model(row)]
            transistors = [row for row in good(rows, corner=corner) if not is_model(row)]
            if model:
                charges = [row["charge_fc"] for row in model]
                top.plot(charges, [row["held_mv"] for row in model], color=colour, label=f"{corner} model")
                bottom.plot(charges, [row["residual_mv"] for row in model], color=colour)
            if transistors:
                top.plot([row["charge_fc"] for row in transistors], [row["held_mv"] for row in transistors], "o",
                         color=colour, mfc="none", label=f"{corner} transistors")
                residuals = [row for row in transistors if row["residual_mv"] != ""]
                bottom.plot([row["charge_fc"] for row in residuals], [row["residual_mv"] for row in residuals], "o",
                            color=colour, mfc="none")
        for axis in (top, bottom):
            axis.axvspan(FIT_LOW_FC, FIT_HIGH_FC, color="0.93", zorder=0)
            axis.grid(alpha=0.3)
        bottom.axhline(8, color="0.4", ls=":")
        bottom.axhline(-8, color="0.4", ls=":")
        top.set_ylabel("held peak above baseline (mV)")
        bottom.set_ylabel("INL (mV)")
        bottom.set_xlabel("charge (fC)")
        top.legend(fontsize=7, ncol=2)
    elif name == "trim_curve":
        figure, axis = plt.subplots(figsize=(6.4, 4.8))
        for corner in CORNERS:
            colour = CORNER_COLOURS[corner]
            for source, figure_name, style, label in (("model", "slope", "-", "model slope"),
                                                      ("model", "shot_32fc", "--", "model 32 fC, 27 C 1.8 V"),
                                                      ("transistors", "shot_32fc", "o", "transistors 32 fC, 27 C 1.8 V")):
                chosen = sorted((row["code"], row["gain_mv_fc"]) for row in good(rows, corner=corner, figure=figure_name)
                                if is_model(row) == (source == "model"))
                if chosen:
                    codes, gains = zip(*chosen)
                    axis.plot(codes, gains, style, color=colour, mfc="none", label=f"{corner} {label}")
        axis.axhspan(24.25, 25.75, color="0.9", zorder=0)
        axis.axvline(8, color="0.5", ls=":")
        axis.set_xlabel("trim code")
        axis.set_ylabel("gain (mV/fC)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, ncol=1)
    elif name == "enc_cdet":
        figure, axis = plt.subplots(figsize=(6.4, 4.8))
        for corner in CORNERS:
            colour = CORNER_COLOURS[corner]
            for model, style, label in ((True, "-", "model"), (False, "o", "transistors, .noise")):
                chosen = sorted((row["cdet_pf"], row["enc_e"]) for row in good(rows, corner=corner)
                                if is_model(row) == model)
                if chosen:
                    cdets, values = zip(*chosen)
                    axis.plot(cdets, values, style, color=colour, mfc="none", label=f"{corner} {label}")
        axis.axhline(4000, color="0.4", ls=":")
        axis.axvline(40, color="0.5", ls=":")
        axis.set_xlabel("detector capacitance (pF)")
        axis.set_ylabel("ENC (e- rms)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    elif name == "rate":
        figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 4.2))
        for corner in CORNERS:
            colour = CORNER_COLOURS[corner]
            for cycle, style in zip(cycles_of(rows), ("o-", "s--")):
                seconds = sorted((row["spacing_us"], row["deviation_mv"])
                                 for row in good(rows, corner=corner, kind="second", cycle=cycle))
                if seconds:
                    spacings, errors = zip(*seconds)
                    left.plot(spacings, errors, style, color=colour, ms=3, mfc="none", label=f"{corner}, {cycle} cycle")
            for kind, style in (("reset_full_scale", "o-"), ("reset_rail", "s--")):
                chosen = sorted((row["reset_ns"], abs(row["deviation_mv"])) for row in good(rows, corner=corner, kind=kind))
                if chosen:
                    widths, errors = zip(*chosen)
                    right.semilogy(widths, np.maximum(errors, 1e-3), style, color=colour, ms=3, mfc="none",
                                   label=f"{corner} {'full scale' if kind == 'reset_full_scale' else 'rail'}")
        left.axhspan(-LSB_MV, LSB_MV, color="0.9", zorder=0)
        left.axvline(REFERENCE_CYCLE_US, color="0.4", ls=":")
        left.set_ylim(-30, 30)
        left.set_xlabel("spacing after a 32 fC event (us)")
        left.set_ylabel("16 fC error against a lone event (mV)")
        right.axhline(LSB_MV, color="0.4", ls=":")
        right.set_xlabel("reset width (ns)")
        right.set_ylabel("|OUT - baseline| 680 ns after reset (mV)")
        for axis in (left, right):
            axis.grid(alpha=0.3)
            axis.legend(fontsize=6)
    elif name == "leakage":
        figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 4.2))
        for corner in CORNERS:
            colour = CORNER_COLOURS[corner]
            points = sorted(good(rows, corner=corner), key=lambda row: row["leak_na"])
            if points:
                leaks = [row["leak_na"] for row in points]
                left.plot(leaks, [row["sh_base_mv"] for row in points], "o-", color=colour, ms=3, label=corner)
                right.plot(leaks, [row["held_16fc_mv"] for row in points], "o-", color=colour, ms=3, label=corner)
        for axis in (left, right):
            axis.axvline(10, color="0.5", ls=":")
            axis.set_xlabel("detector leakage (nA)")
            axis.grid(alpha=0.3)
            axis.legend(fontsize=7)
        right.axhline(16 * 25, color="0.4", ls=":")
        left.set_ylabel("SH baseline (mV)")
        right.set_ylabel("held 16 fC above OUT's empty level (mV)")
    else:
        raise MeasurementError(f"no plot for {name}")

    figure.text(0.01, 0.005, footer, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


def redraw(target, doc):
    """Draws doc/TARGET.png again from doc/TARGET.csv, with no simulation."""
    name = bench_name(target)
    rows, commit, date = read_written(Path(doc) / f"{target}.csv", name)
    sources = sorted({row["source"] for row in rows if row["source"]})
    footer = (f"redrawn by python3 -m tsukra.collect {target} --redraw from {target}.csv, whose run was "
              f"commit {commit.split()[0]}, {date}; {' and '.join(sources) if sources else 'no source'}")
    plot(Path(doc) / f"{target}.png", name, rows, footer)
    print(f"redrew {Path(doc) / f'{target}.png'} from {len(rows)} rows of commit {commit.split()[0]}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsukra.collect")
    parser.add_argument("target", choices=["linearity", "trim-curve", "enc-cdet", "rate", "leakage"])
    parser.add_argument("runs", nargs="?", help="the --out folder of the signoff sim run")
    parser.add_argument("--command", help="the simulation command, as run")
    parser.add_argument("--seconds", type=int, help="wall time of that command")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--redraw", action="store_true", help="only redraw the plot from the written CSV file")
    arguments = parser.parse_args(argv)
    if arguments.redraw:
        if arguments.runs or arguments.command or arguments.seconds is not None:
            parser.error("--redraw reads the CSV file only and takes no run, command or seconds")
        return redraw(arguments.target, arguments.doc)
    if arguments.runs is None or arguments.command is None or arguments.seconds is None:
        parser.error("a collection needs the run folder, --command and --seconds")

    name = bench_name(arguments.target)
    root = Path.cwd()
    rows, notes = gather(arguments.runs, name)
    try:
        summary = SUMMARIES[name](rows)
    except MeasurementError as error:
        summary = [f"summary failed: {error}"]
    failures = [row for row in rows if row["failure"]]
    sources = sorted({row["source"] for row in rows if row["source"]})

    generator = f"python3 -m tsukra.collect {arguments.target}"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = source_commit(root)
    comments = [
        f"generated by {generator} (make {arguments.target}) from the parts written by python3 -m tsukra.sweeps {name}",
        f"command: {arguments.command}, {arguments.seconds} s of wall time",
        f"date: {date}",
        f"commit: {commit}",
        "corners: tt (tt, 27 C, 1.8 V), slow_cold (ss, -20 C, 1.62 V, res and cap high), "
        "fast_hot (ff, 80 C, 1.98 V, res and cap low)",
        "source column: model (tsukra.model, from block simulations at the corner), or extracted core "
        "(transistors, the preamplifier core as its merged C-only extraction and every other block as "
        "its schematic), or schematic",
        *MEANINGS[name],
        *(CYCLE_NOTE if name == "rate" else []),
        *notes,
        *summary,
        f"failed points: {len(failures)} of {len(rows)}, each kept as a row with its failure",
    ]
    doc = Path(arguments.doc)
    doc.mkdir(parents=True, exist_ok=True)
    write_csv(doc / f"{arguments.target}.csv", name, rows, comments)
    footer = (f"generated by {generator}, commit {commit.split()[0]}, {date}; "
              f"{' and '.join(sources) if sources else 'no source'}")
    plot(doc / f"{arguments.target}.png", name, rows, footer)

    for line in summary:
        print(line)
    print(f"failed points: {len(failures)} of {len(rows)}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError, subprocess.CalledProcessError) as error:
        print(f"collect failed: {error}", file=sys.stderr)
        sys.exit(1)
