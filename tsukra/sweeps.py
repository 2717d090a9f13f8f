"""Long sweeps outside CI, each run by signoff as a command bench at one corner."""

import json
import math
import os
import subprocess
import sys
import traceback
from pathlib import Path

import numpy as np

from tsukra import trim
from tsukra.fit import MeasurementError, line_fit, nearest_code
from tsukra.ngspice import override_header, parse_records, run

LSB_MV = 3.1
FULL_SCALE_FC = 32.0
LONE_FC = 16.0

LINEARITY_CHARGES_FC = [1.0 + 0.5 * step for step in range(79)]
LINEARITY_SHOTS_FC = [4.0, 16.0, 32.0]
FIT_LOW_FC = 4.0
FIT_HIGH_FC = 32.0
CODES = list(range(16))
CDET_PF = [10, 20, 30, 40, 50, 60, 70, 80]
NOISE_CODE = 8
REFERENCE_SPACING_US = 1.54
SPACINGS_US = [2.0, 1.8, 1.7, 1.6, 1.54, 1.5, 1.45, 1.4, 1.35, 1.3, 1.28, 1.26, 1.24, 1.22, 1.2, 1.1, 1.0]
RESET_WIDTHS_NS = [25, 50, 100, 150, 200, 250, 300, 350, 400, 450, 500, 550, 600, 700, 800]
LEAKAGES_NA = [0, 5, 10, 20, 30, 40, 50]

# event cycles after the first charge at 1 us, times from the charge: the benches' own (hold at
# 600 ns, SAR sample at 900 ns, reset at 1 us for 300 ns), and one that keeps the benches' 300 ns
# between hold and sample but starts the reset 20 ns after the sample and makes it wide enough
# for slow_cold
FIRST_EVENT_US = 1.0
CYCLES = {
    "benches": {"hold_after_us": 0.6, "sample_after_us": 0.9, "reset_after_us": 1.0, "reset_ns": 300},
    "designed": {"hold_after_us": 0.3, "sample_after_us": 0.6, "reset_after_us": 0.62, "reset_ns": 650},
}
TRACK_BEFORE_NS = 680
BASE_AT_US = 0.98

COLUMNS = {
    "linearity": ["corner", "source", "code", "charge_fc", "held_mv", "residual_mv", "failure"],
    "trim_curve": ["corner", "source", "temp_c", "vdd_v", "code", "figure", "gain_mv_fc", "failure"],
    "enc_cdet": ["corner", "source", "code", "cdet_pf", "enc_e", "failure"],
    "rate": ["corner", "source", "code", "cycle", "kind", "spacing_us", "reset_ns", "out_mv", "deviation_mv",
             "deviation_pct", "failure"],
    "leakage": ["corner", "source", "code", "leak_na", "sh_base_mv", "out_base_mv", "held_16fc_mv",
                "gain_mv_fc", "failure"],
}

# the threshold samples SH until 50 ns before the first charge and again from the reset's end
# until 50 ns before the second, and with less room than that it keeps the first sample
EVENTS = """
.param code=8 first=32 second=0 spacing=2e-6 width=300e-9 leak=10n hold_at=1.6e-6 reset_at=2e-6 above=75m

vdd vdd 0 {{vdd}}
xpins trim3 trim2 trim1 trim0 0 trim_pins code={{code}} level={{vdd}}
{sources}
rreset reset_source reset 1k
rhold hold_source hold 1k
vtrack track 0 pwl(0 1 0.95u 1 0.951u 0 {{reset_at+width+2e-9}} 0 {{reset_at+width+3e-9}} {{(1e-6+spacing-50e-9 > reset_at+width+3e-9) ? 1 : 0}}
+ {{max(1e-6+spacing-50e-9, reset_at+width+4e-9)}} {{(1e-6+spacing-50e-9 > reset_at+width+3e-9) ? 1 : 0}} {{max(1e-6+spacing-49e-9, reset_at+width+5e-9)}} 0)
iqa in 0 pulse(0 {{first*1e-15/50e-9}} 1u 1n 1n 49n 10u)
iqb in 0 pulse(0 {{second*1e-15/50e-9}} {{1e-6+spacing}} 1n 1n 49n 10u)

xdetector in 0 detector cdet=40p leak={{leak}}
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 0 tsukra
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load
xthreshold vth xdut.sh track 0 threshold_source above={{above}}
"""

# hold and reset after the first event, then hold for the second
CYCLE_SOURCES = """vreset reset_source 0 pwl(0 {vdd} 300n {vdd} 301n 0 {reset_at} 0 {reset_at+1n} {vdd} {reset_at+width} {vdd} {reset_at+width+1n} 0)
vhold hold_source 0 pwl(0 0 {hold_at} 0 {hold_at+1n} {vdd} {reset_at} {vdd} {reset_at+1n} 0 {hold_at+spacing} 0 {hold_at+spacing+1n} {vdd})"""

# the hold capacitor starts at the rail with the charger held off, then one reset
RAIL_SOURCES = """vreset reset_source 0 pwl(0 0 {reset_at} 0 {reset_at+1n} {vdd} {reset_at+width} {vdd} {reset_at+width+1n} 0)
vhold hold_source 0 pwl(0 {vdd} {reset_at} {vdd} {reset_at+1n} 0)
.ic v(xdut.xpeak.xloop.held)={rail}"""

SHOT = """
alterparam code={code}
alterparam first={first}
alterparam second={second}
alterparam spacing={spacing}
alterparam width={width}
alterparam leak={leak}
alterparam hold_at={hold_at}
alterparam reset_at={reset_at}
reset
save v(out) v(xdut.sh)
tran 1n {stop} 0 2n
meas tran base find v(out) at={base_at}
meas tran shbase find v(xdut.sh) at={base_at}
meas tran value find v(out) at={read_at}
echo "shot: index={index} base=$&base shbase=$&shbase value=$&value"
destroy all
"""

SHOT_FIELDS = ["index", "base", "shbase", "value"]

INCLUDES = ["benches/fixture.spice", "cells/csa.spice", "cells/shaper.spice",
            "cells/peak_detector.spice", "cells/tsukra.spice"]


class Bench:
    """What a command bench needs at one corner."""

    def __init__(self, header, netlist, root, folder, corner, temp, vdd):
        self.header = header
        self.temp = temp
        self.vdd = vdd
        self.netlist = Path(netlist)
        self.root = Path(root)
        self.folder = Path(folder)
        self.corner = corner
        self.search_header = override_header(header, temp=trim.SEARCH_TEMP, vdd=trim.SEARCH_VDD)
        self.run_header = override_header(header)
        self.source = netlist_source(self.netlist.read_text())
        self.notes = []
        self._model = None
        self._search = None

    def model(self):
        if self._model is None:
            from tsukra.model import build_model
            self._model = build_model(self.run_header, self.netlist, self.root, self.folder / "model")
        return self._model

    def searched_code(self):
        """The transistors' own code, by the trim bench's search at 27 C and 1.8 V."""
        if self._search is None:
            def gain(code):
                shot = [(code, trim.SEARCH_CHARGE_FC)]
                peak, = trim.simulate(self.search_header, self.netlist, self.root, self.folder,
                                      f"search_{code}", shot)
                return peak / trim.SEARCH_CHARGE_FC

            code, _ = trim.bisect_code(gain, trim.TARGET_MV_FC)
            self._search = code
            self.notes.append(f"{self.corner}: the transistors' trim search at 27 C and 1.8 V "
                              f"chose code {code}")
        return self._search

    def deck(self, title, sources, shots, header=None):
        control = "".join(SHOT.format(index=index, **shot) for index, shot in enumerate(shots))
        return (
            f"{title}\n"
            + (header or self.run_header)
            + f".include {self.netlist}\n"
            + "".join(f".include {self.root}/{path}\n" for path in INCLUDES)
            + EVENTS.format(sources=sources)
            + ".control\n" + control + ".endc\n.end\n"
        )

    def shots(self, title, name, sources, shots):
        """Run a family of shots in one ngspice process; each gets its record or its failure."""
        return shot_results(self.folder, name, shots, self.deck(title, sources, shots))


def netlist_source(netlist_text):
    if "csa_core, extracted" in netlist_text:
        return "extracted core"
    if ".subckt csa_core" in netlist_text.lower():
        return "schematic"
    raise MeasurementError("the netlist holds no csa_core")


def shot(code, first=0.0, second=0.0, spacing_us=2.0, leak_na=10.0, cycle="benches", width_ns=None,
         read_us=None):
    """One event, or two spaced apart, in a cycle; OUT is read at the SAR sample unless read_us is given."""
    timing = CYCLES[cycle]
    width_ns = timing["reset_ns"] if width_ns is None else width_ns
    if read_us is None:
        read_us = FIRST_EVENT_US + (spacing_us if second else 0.0) + timing["sample_after_us"]
    return {
        "code": int(code), "first": first, "second": second, "spacing": f"{spacing_us:g}e-6",
        "width": f"{width_ns:g}e-9", "leak": f"{leak_na:g}e-9",
        "hold_at": f"{FIRST_EVENT_US + timing['hold_after_us']:g}e-6",
        "reset_at": f"{FIRST_EVENT_US + timing['reset_after_us']:g}e-6",
        "base_at": f"{BASE_AT_US:g}u", "read_at": f"{read_us:g}u", "stop": f"{read_us + 0.02:g}u",
    }


def shot_results(folder, name, shots, deck_text):
    failure = ""
    try:
        log = run(deck_text, folder, name)
    except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        failure = str(error)
        path = Path(folder) / f"{name}.log"
        log = path.read_text() if path.exists() else ""
    return shot_records(log, len(shots), failure)


def shot_records(log, count, failure=""):
    """One record a shot by its index, or the reason that it has none."""
    lines = {}
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("shot: "):
            lines.setdefault(line.split()[1], []).append(line)
    results = []
    for index in range(count):
        found = lines.get(f"index={index}", [])
        if len(found) != 1:
            reason = failure or f"{len(found)} records for shot {index}"
            results.append({"failure": reason})
            continue
        try:
            record, = parse_records(found[0], "shot", SHOT_FIELDS)
        except MeasurementError as error:
            results.append({"failure": f"{error}" + (f" ({failure})" if failure else "")})
            continue
        record["failure"] = ""
        results.append(record)
    return results


# measurements

def fit_residuals(charges_fc, peaks_mv, low=FIT_LOW_FC, high=FIT_HIGH_FC):
    """Slope, intercept and INL of the best-fit line over low..high, and every point's residual."""
    charges = np.asarray(charges_fc, dtype=float)
    peaks = np.asarray(peaks_mv, dtype=float)
    if charges.shape != peaks.shape or charges.ndim != 1:
        raise MeasurementError("charges and peaks must be equal-length lists")
    inside = (charges >= low) & (charges <= high)
    slope, intercept, inl = line_fit(charges[inside], peaks[inside])
    residuals = peaks - (slope * charges + intercept)
    return slope, intercept, inl, [float(value) for value in residuals]


def deviation(value_mv, reference_mv):
    """Difference from the reference in mV and in percent of it."""
    for number in (value_mv, reference_mv):
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise MeasurementError(f"{number} is not a finite number")
    if reference_mv <= 0:
        raise MeasurementError(f"the reference {reference_mv} mV must be a positive peak")
    return value_mv - reference_mv, 100.0 * (value_mv - reference_mv) / reference_mv


def shortest_met(errors_mv, limit_mv=LSB_MV):
    """The shortest setting from which every longer one stays within the limit, or None.

    errors_mv maps a setting (spacing or width) to its error in mV, None for a failed point,
    which never counts as met.
    """
    if not errors_mv:
        raise MeasurementError("no point to judge")
    shortest = None
    for setting in sorted(errors_mv, reverse=True):
        error = errors_mv[setting]
        if error is not None and not math.isfinite(error):
            raise MeasurementError(f"error at {setting} is not a finite number")
        if error is None or abs(error) > limit_mv:
            break
        shortest = setting
    return shortest


def longest_width(widths):
    """The worst of several reset widths; None, a width never met, is worse than any."""
    if not widths:
        raise MeasurementError("no reset width to compare")
    if any(width is None for width in widths):
        return None
    return max(widths)


def slope_per(x_values, y_values):
    """Best-fit slope of y against x, for the baseline and the gain against leakage."""
    x = np.asarray(x_values, dtype=float)
    y = np.asarray(y_values, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise MeasurementError("a slope needs two or more equal-length points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a point is not a finite number")
    if np.ptp(x) == 0:
        raise MeasurementError("the points must differ in x")
    return float(np.polyfit(x, y, 1)[0])


def spread_pct(gains_by_corner, reference="tt"):
    """Lowest and highest gain across the corners, in percent against the reference corner."""
    if reference not in gains_by_corner:
        raise MeasurementError(f"no gain at {reference}")
    base = gains_by_corner[reference]
    values = list(gains_by_corner.values())
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"gain {value} is not a positive number")
    return 100.0 * (min(values) / base - 1.0), 100.0 * (max(values) / base - 1.0)


def noise_deck(noise_text, header, netlist, root, code, cdet_pf):
    """The noise bench as it stands, with the detector capacitance and the code replaced."""
    lines = noise_text.splitlines()
    body = []
    replaced = 0
    for line in lines[1:]:
        if line.startswith(".include benches/") or line.startswith(".include cells/"):
            line = f".include {root}/{line.split(None, 1)[1]}"
        elif line.strip() == ".param code=8 cdet=40p":
            line = f".param code={code} cdet={cdet_pf}p"
            replaced += 1
        body.append(line)
    if replaced != 1:
        raise MeasurementError("the noise bench has no '.param code=8 cdet=40p' line")
    return f"{lines[0]} against detector capacitance\n" + header + f".include {netlist}\n" + "\n".join(body) + "\n"


def printed_figure(log, name):
    """The one value printed as 'name = number'."""
    values = []
    for line in log.splitlines():
        left, separator, right = line.partition("=")
        if separator and left.strip() == name:
            try:
                values.append(float(right))
            except ValueError:
                raise MeasurementError(f"unparsed {name} line: {line.strip()}") from None
    if len(values) != 1:
        raise MeasurementError(f"expected one {name} line, found {len(values)}")
    if not math.isfinite(values[0]):
        raise MeasurementError(f"{name} is not finite")
    return values[0]


# sweeps

def failed_rows(rows, failure):
    for row in rows:
        row["failure"] = failure
    return rows


def linearity(bench):
    rows = []
    code = None
    try:
        model = bench.model()
        code = int(model.code)
        peaks = [float(value) for value in model.held_mv(LINEARITY_CHARGES_FC, code=code)]
        _, _, inl, residuals = fit_residuals(LINEARITY_CHARGES_FC, peaks)
        bench.notes.append(f"{bench.corner}: the model chose code {code}, INL {inl:.3f} mV from 4 to 32 fC")
        for charge, peak, residual in zip(LINEARITY_CHARGES_FC, peaks, residuals):
            rows.append({"source": "model", "code": code, "charge_fc": charge, "held_mv": peak,
                         "residual_mv": residual, "failure": ""})
    except Exception as error:
        rows += failed_rows([{"source": "model", "charge_fc": charge} for charge in LINEARITY_CHARGES_FC],
                            describe(error))

    transistor_rows = [{"source": bench.source, "charge_fc": charge} for charge in LINEARITY_SHOTS_FC]
    try:
        searched = bench.searched_code()
        if code is None:
            code = searched
            bench.notes.append(f"{bench.corner}: without a model code the transistors ran at their own "
                               f"code {code}")
        elif code != searched:
            bench.notes.append(f"{bench.corner}: the model's code {code} differs from the transistors' "
                               f"{searched}")
        shots = [shot(code, first=charge) for charge in LINEARITY_SHOTS_FC]
        results = bench.shots("tsukra linearity shots", "linearity", CYCLE_SOURCES, shots)
        peaks = []
        for row, result in zip(transistor_rows, results):
            row["code"] = code
            row["failure"] = result["failure"]
            if not result["failure"]:
                row["held_mv"] = 1000.0 * (result["value"] - result["base"])
                peaks.append(row["held_mv"])
        if len(peaks) == len(LINEARITY_SHOTS_FC):
            _, _, _, residuals = fit_residuals(LINEARITY_SHOTS_FC, peaks)
            for row, residual in zip(transistor_rows, residuals):
                row["residual_mv"] = residual
    except Exception as error:
        failed_rows(transistor_rows, describe(error))
    return rows + transistor_rows


def trim_curve(bench):
    # the model's slope at the corner's own supply and temperature
    slopes = [{"source": "model", "temp_c": bench.temp, "vdd_v": bench.vdd, "code": code, "figure": "slope"}
              for code in CODES]
    try:
        model = bench.model()
        for row in slopes:
            row["gain_mv_fc"] = float(model.gain_mv_fc(code=row["code"]))
            row["failure"] = ""
        bench.notes.append(f"{bench.corner}: the model chose code {int(model.code)}")
    except Exception as error:
        failed_rows(slopes, describe(error))

    # the search's single 32 fC shot at 27 C and 1.8 V, from a model built there and from the transistors
    model_shots = [{"source": "model", "temp_c": trim.SEARCH_TEMP, "vdd_v": trim.SEARCH_VDD, "code": code,
                    "figure": "shot_32fc"} for code in CODES]
    try:
        from tsukra.model import build_model
        search_model = build_model(bench.search_header, bench.netlist, bench.root, bench.folder / "model_search")
        for row in model_shots:
            peak, = search_model.held_mv([trim.SEARCH_CHARGE_FC], code=row["code"])
            row["gain_mv_fc"] = float(peak) / trim.SEARCH_CHARGE_FC
            row["failure"] = ""
    except Exception as error:
        failed_rows(model_shots, describe(error))
    rows = slopes + model_shots

    transistor_rows = [{"source": bench.source, "temp_c": trim.SEARCH_TEMP, "vdd_v": trim.SEARCH_VDD,
                        "code": code, "figure": "shot_32fc"} for code in CODES]
    try:
        search = [(code, trim.SEARCH_CHARGE_FC) for code in CODES]
        peaks = trim.simulate(bench.search_header, bench.netlist, bench.root, bench.folder, "search_all", search)
        gains = {}
        for row, peak in zip(transistor_rows, peaks):
            row["gain_mv_fc"] = peak / trim.SEARCH_CHARGE_FC
            row["failure"] = ""
            gains[row["code"]] = row["gain_mv_fc"]
        bench.notes.append(f"{bench.corner}: the transistors' gains at every code put code "
                           f"{nearest_code(gains, trim.TARGET_MV_FC)} nearest 25 mV/fC")
    except Exception as error:
        failed_rows(transistor_rows, describe(error))
    return rows + transistor_rows


def enc_cdet(bench):
    rows = []
    try:
        model = bench.model()
        code = int(model.code)
        for cdet in CDET_PF:
            rows.append({"source": "model", "code": code, "cdet_pf": cdet,
                         "enc_e": float(model.enc_e(cdet * 1e-12)), "failure": ""})
    except Exception as error:
        rows += failed_rows([{"source": "model", "cdet_pf": cdet} for cdet in CDET_PF], describe(error))

    noise_text = (bench.root / "benches/noise.sp").read_text()
    for cdet in CDET_PF:
        row = {"source": bench.source, "code": NOISE_CODE, "cdet_pf": cdet, "failure": ""}
        try:
            deck = noise_deck(noise_text, bench.run_header, bench.netlist, bench.root, NOISE_CODE, cdet)
            row["enc_e"] = printed_figure(run(deck, bench.folder, f"noise_{cdet}p"), "enc_e")
        except Exception as error:
            row["failure"] = describe(error)
        rows.append(row)
    return rows


def lone_row(lone, cycle="benches"):
    row = {"kind": "lone", "cycle": cycle, "reset_ns": CYCLES[cycle]["reset_ns"], "failure": lone["failure"]}
    if not lone["failure"]:
        row["out_mv"] = 1000.0 * (lone["value"] - lone["base"])
    return row


def second_event_rows(lone, seconds, spacings_us, cycle="benches"):
    """Each second event's row, judged against the lone event of the same cycle."""
    if len(seconds) != len(spacings_us):
        raise MeasurementError("one result a spacing is needed")
    rows = []
    for spacing, result in zip(spacings_us, seconds):
        row = {"kind": "second", "cycle": cycle, "spacing_us": spacing, "reset_ns": CYCLES[cycle]["reset_ns"],
               "failure": result["failure"]}
        if not result["failure"]:
            row["out_mv"] = 1000.0 * (result["value"] - result["base"])
            if lone["failure"]:
                row["failure"] = "no lone event to compare with"
            else:
                row["deviation_mv"], row["deviation_pct"] = deviation(row["out_mv"], lone["out_mv"])
        rows.append(row)
    return rows


def empty_cycle_rows(result, idle, spacing_us, cycle="benches"):
    """OUT at the SAR sample of a cycle with no event after a full-scale one, against the same
    sample after no event at all, which carries the hold's own step; both less the baseline."""
    rows = []
    for kind, shot_result in (("idle", idle), ("empty", result)):
        row = {"kind": kind, "cycle": cycle, "spacing_us": spacing_us, "reset_ns": CYCLES[cycle]["reset_ns"],
               "failure": shot_result["failure"]}
        if not shot_result["failure"]:
            row["out_mv"] = 1000.0 * (shot_result["value"] - shot_result["base"])
        rows.append(row)
    idle_row, empty_row = rows
    if not empty_row["failure"]:
        if idle_row["failure"]:
            empty_row["failure"] = "no idle cycle to compare with"
        else:
            empty_row["deviation_mv"] = empty_row["out_mv"] - idle_row["out_mv"]
    return rows


def reset_rows(kind, widths_ns, results, baseline_v=None):
    """OUT less the baseline after each reset width, the shot's own baseline unless one is given."""
    if len(results) != len(widths_ns):
        raise MeasurementError("one result a width is needed")
    rows = []
    for width, result in zip(widths_ns, results):
        row = {"kind": kind, "cycle": "benches", "reset_ns": width, "failure": result["failure"]}
        base = result.get("base") if baseline_v is None else baseline_v
        if not result["failure"]:
            if base is None or not math.isfinite(base):
                row["failure"] = "no baseline"
            else:
                row["out_mv"] = row["deviation_mv"] = 1000.0 * (result["value"] - base)
        rows.append(row)
    return rows


def leakage_rows(leaks_na, results, charge_fc=LONE_FC):
    if len(results) != len(leaks_na):
        raise MeasurementError("one result a leakage is needed")
    rows = []
    for leak, result in zip(leaks_na, results):
        row = {"leak_na": leak, "failure": result["failure"]}
        if not result["failure"]:
            row["sh_base_mv"] = 1000.0 * result["shbase"]
            row["out_base_mv"] = 1000.0 * result["base"]
            row["held_16fc_mv"] = 1000.0 * (result["value"] - result["base"])
            row["gain_mv_fc"] = row["held_16fc_mv"] / charge_fc
        rows.append(row)
    return rows


def rate(bench):
    try:
        code = bench.searched_code()
    except Exception as error:
        return failed_rows([{"source": bench.source, "kind": "search"}], describe(error))

    # in each cycle, second events, the lone event that they are judged against, and a cycle
    # with no second event after full scale and after nothing, whose samples show what the reset left
    rows = []
    for cycle in CYCLES:
        shots = [shot(code, first=LONE_FC, cycle=cycle)]
        shots += [shot(code, first=FULL_SCALE_FC, second=LONE_FC, spacing_us=spacing, cycle=cycle)
                  for spacing in SPACINGS_US]
        sample = FIRST_EVENT_US + REFERENCE_SPACING_US + CYCLES[cycle]["sample_after_us"]
        shots += [shot(code, first=first, spacing_us=REFERENCE_SPACING_US, cycle=cycle, read_us=sample)
                  for first in (FULL_SCALE_FC, 0.0)]
        results = bench.shots(f"tsukra second event after full scale, {cycle} cycle", f"rate_{cycle}",
                              CYCLE_SOURCES, shots)
        lone = lone_row(results[0], cycle)
        rows += [lone] + second_event_rows(lone, results[1:-2], SPACINGS_US, cycle)
        rows += empty_cycle_rows(results[-2], results[-1], REFERENCE_SPACING_US, cycle)

    # reset from a held full-scale peak in the benches' cycle, read after their tracking time
    def read_after(width):
        return FIRST_EVENT_US + CYCLES["benches"]["reset_after_us"] + (0.5 + width + TRACK_BEFORE_NS) / 1000.0

    shots = [shot(code, first=FULL_SCALE_FC, width_ns=width, read_us=read_after(width))
             for width in RESET_WIDTHS_NS]
    results = bench.shots("tsukra reset from full scale", "reset_full_scale", CYCLE_SOURCES, shots)
    rows += reset_rows("reset_full_scale", RESET_WIDTHS_NS, results)
    bases = [result["base"] for result in results if not result["failure"]]

    # reset from the rail, against the baseline of the full-scale shots
    sources = RAIL_SOURCES.replace("{rail}", f"{bench.vdd:g}")
    shots = [shot(code, width_ns=width, read_us=read_after(width)) for width in RESET_WIDTHS_NS]
    results = bench.shots("tsukra reset from the rail", "reset_rail", sources, shots)
    rows += reset_rows("reset_rail", RESET_WIDTHS_NS, results, float(np.mean(bases)) if bases else float("nan"))

    for row in rows:
        row.update(source=bench.source, code=code)
    return rows


def leakage(bench):
    try:
        code = bench.searched_code()
    except Exception as error:
        return failed_rows([{"source": bench.source, "leak_na": leak} for leak in LEAKAGES_NA], describe(error))
    shots = [shot(code, first=LONE_FC, leak_na=leak) for leak in LEAKAGES_NA]
    results = bench.shots("tsukra baseline and gain against leakage", "leakage", CYCLE_SOURCES, shots)
    rows = leakage_rows(LEAKAGES_NA, results)
    for row in rows:
        row.update(source=bench.source, code=code)
    return rows


SWEEPS = {"linearity": linearity, "trim_curve": trim_curve, "enc_cdet": enc_cdet, "rate": rate,
          "leakage": leakage}


def describe(error):
    if isinstance(error, (MeasurementError, OSError, subprocess.TimeoutExpired)):
        return f"{type(error).__name__}: {error}"
    last = traceback.extract_tb(error.__traceback__)[-1]
    return f"{type(error).__name__}: {error} ({Path(last.filename).name}:{last.lineno})"


def main(name):
    if name not in SWEEPS:
        raise MeasurementError(f"unknown sweep {name}; known: {', '.join(SWEEPS)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = Bench(Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                  Path.cwd(), folder, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]),
                  float(os.environ["SIGNOFF_VDD"]))

    rows = SWEEPS[name](bench)
    for row in rows:
        row["corner"] = bench.corner
        for column in COLUMNS[name]:
            row.setdefault(column, "")
        unknown = set(row) - set(COLUMNS[name])
        if unknown:
            raise MeasurementError(f"row has unknown columns {sorted(unknown)}")
    part = {"sweep": name, "corner": bench.corner, "temp_c": bench.temp, "vdd_v": bench.vdd,
            "notes": bench.notes, "rows": rows}
    (folder / "part.json").write_text(json.dumps(part, indent=1))

    failed = sum(1 for row in rows if row["failure"])
    print(f"points = {len(rows)}")
    print(f"failed_points = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ""))
    except (MeasurementError, OSError, KeyError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
