import math
from pathlib import Path

import numpy as np

from tsukra.fit import MeasurementError
from tsukra.ngspice import header_supply, parse_records, run
from tsukra.trim import PINS, held_peaks_mv, shot_thresholds_v

AC_START_HZ = 1e3
AC_STOP_HZ = 100e6
AC_POINTS_PER_DECADE = 20
TRIM_CODES = range(16)
MID_CODE = 8

# pulse timing as in the trim bench: reset released at 300 ns, charge at 1 us, hold at 1.6 us
PULSE_START_S = 1e-6
BASE_TIME_S = 0.98e-6
HELD_TIME_S = 1.9e-6
STOP_TIME_S = 2e-6

# the modelled pulse is OUTA's voltage with its real load already, so the source stays stiff:
# the full-scale edge into C1 moves OUTA by under 0.2 mV across 50 ohm
SOURCE_OHMS = 50

FIXTURE = PINS

# the channel after the preamplifier, wired and loaded as in cells/tsukra.spice
CHANNEL = """
xbias vdd 0 ib_csa ib_shaper ib_pd ib_pd_tail ib_comp vin0 vref1 vref2 0 bias
xshaper outa sh trim3 trim2 trim1 trim0 vref1 vref2 vdd 0 ib_shaper shaper
xpeak sh out event hold reset vdd 0 ib_pd ib_pd_tail peak_detector
xcomparator sh vth event vdd 0 ib_comp comparator
xthreshold vth sh track 0 threshold_source above={above}
cw_outa outa 0 20f
cw_sh sh 0 30f
cw_vin0 vin0 0 15f
cw_vref1 vref1 0 15f
cw_vref2 vref2 0 15f
cw_ib_csa ib_csa 0 10f
cw_ib_shaper ib_shaper 0 10f
cw_ib_pd ib_pd 0 10f
cw_ib_pd_tail ib_pd_tail 0 10f
cw_ib_comp ib_comp 0 10f
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load
"""

# the charge source's current drawn from IN, and a series source at the core's
# non-inverting input that the noise analysis refers its input noise to
PREAMPLIFIER = """
iq in 0 dc 0 ac 1
xdetector in 0 detector cdet=40p
vseries vin0 vin0_csa dc 0 ac 0
xcsa in outa vin0_csa vdd 0 ib_csa csa
"""


def includes(netlist, root, cells):
    lines = [f".include {netlist}", f".include {root}/benches/fixture.spice"]
    lines += [f".include {root}/cells/{cell}.spice" for cell in cells]
    return "\n".join(lines) + "\n"


def ac_deck(header, netlist, root):
    """One deck: the operating point, an .ac of the channel at every code, and the .noise of csa."""
    sweep = f"dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}"
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let outa_op = v(outa)",
        "let s1_op = v(xshaper.s1)",
        "let sh_op = v(sh)",
        'echo "op: outa=$&outa_op s1=$&s1_op sh=$&sh_op"',
        "destroy all",
    ]
    control += [
        f"noise v(outa) vseries {sweep}",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum onoise_spectrum",
        "destroy all",
    ]
    # the code pins change by alter, which needs no new parse of the circuit
    level = header_supply(header)
    for code in TRIM_CODES:
        control += [f"alter v.xpins.vbit{bit} dc = {level * ((code >> bit) & 1):g}" for bit in range(4)]
        control += [
            f"ac {sweep}",
            f"wrdata ac_{code}.txt v(outa) v(xshaper.s1) v(sh)",
            f'echo "ac: code={code}"',
            "destroy all",
        ]
    return (
        "tsukra model blocks, ac and noise\n"
        + header
        + includes(netlist, root, ["csa", "shaper", "peak_detector"])
        + FIXTURE + PREAMPLIFIER + CHANNEL
        + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    )


def pulse_source(outa_op, times_s, volts_per_fc):
    """PWL of OUTA: its operating point until the charge arrives, then the modelled pulse."""
    if len(times_s) != len(volts_per_fc) or len(times_s) < 2:
        raise MeasurementError("the preamplifier pulse needs matching times and values")
    if not (np.all(np.isfinite(times_s)) and np.all(np.isfinite(volts_per_fc))):
        raise MeasurementError("the preamplifier pulse is not finite")
    if times_s[0] != 0 or np.any(np.diff(times_s) <= 0):
        raise MeasurementError("the preamplifier pulse must start at 0 and rise in time")
    points = [f"+ 0 {outa_op:.9g}", f"+ {PULSE_START_S:.9g} {outa_op:.9g}"]
    for time, value in zip(times_s[1:], volts_per_fc[1:]):
        points.append(f"+ {PULSE_START_S + time:.9g} {{{outa_op:.9g}+charge*{value:.9g}}}")
    return "vpreamp preamp 0 pwl(\n" + "\n".join(points) + "\n+ )\n" + f"rpreamp preamp outa {SOURCE_OHMS}\n"


SHOT = """alterparam code={code}
alterparam charge={charge}
alterparam above={above:.6g}
reset
tran 1n {stop} 0 2n
meas tran base find v(out) at={base}
meas tran held find v(out) at={held}
echo "shot: code={code} charge={charge} base=$&base held=$&held"
destroy all
"""


def transient_deck(header, netlist, root, outa_op, times_s, volts_per_fc, shots, thresholds_mv=None):
    """Shaper stages and peak detector driven by the modelled preamplifier pulse.

    The bias block's ib_csa and vin0 outputs have no core to feed here.
    """
    volts = shot_thresholds_v(shots, thresholds_mv)
    control = "".join(
        SHOT.format(code=code, charge=charge, above=above, stop=f"{STOP_TIME_S:g}", base=f"{BASE_TIME_S:g}",
                    held=f"{HELD_TIME_S:g}")
        for (code, charge), above in zip(shots, volts))
    return (
        "tsukra model blocks, held peaks\n"
        + header
        + includes(netlist, root, ["shaper", "peak_detector"])
        + FIXTURE + pulse_source(outa_op, times_s, volts_per_fc) + CHANNEL
        + ".control\n" + control + ".endc\n.end\n"
    )


def parse_table(text, columns):
    """A wrdata table with one scale column and a header line of names; '*' lines are comments."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if len(lines) < 2:
        raise MeasurementError("the simulation table is empty")
    header, rows = lines[0], lines[1:]
    if len(header) != columns:
        raise MeasurementError(f"the table has {len(header)} columns, expected {columns}")
    try:
        table = np.array([[float(value) for value in row] for row in rows if len(row) == columns])
    except ValueError:
        raise MeasurementError("unparsed number in the simulation table") from None
    if len(table) != len(rows):
        raise MeasurementError("a row of the simulation table is cut short")
    if not np.all(np.isfinite(table)):
        raise MeasurementError("the simulation table holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError("the scale of the simulation table does not rise")
    return table


def expected_points():
    decades = math.log10(AC_STOP_HZ / AC_START_HZ)
    return int(round(decades * AC_POINTS_PER_DECADE)) + 1


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"the simulation wrote no {path.name}")
    table = parse_table(path.read_text(), columns)
    if len(table) != expected_points():
        raise MeasurementError(f"{path.name} has {len(table)} points, expected {expected_points()}")
    return table


def parse_operating_point(log):
    records = parse_records(log, "op", ["outa", "s1", "sh"])
    if len(records) != 1:
        raise MeasurementError(f"expected one operating point, parsed {len(records)}")
    return records[0]


def simulate_ac(header, netlist, root, folder, name):
    """Operating point, transfers at every code and preamplifier noise, as arrays."""
    folder = Path(folder) / name
    log = run(ac_deck(header, netlist, root), folder, name)
    point = parse_operating_point(log)
    done = [int(record["code"]) for record in parse_records(log, "ac", ["code"])]
    if done != list(TRIM_CODES):
        raise MeasurementError(f"the ac sweep ran codes {done}, expected 0 to 15")

    result = {"outa_op": point["outa"], "s1_op": point["s1"], "sh_op": point["sh"], "codes": {}}
    for code in TRIM_CODES:
        table = read_table(folder / f"ac_{code}.txt", 7)
        result["frequency"] = table[:, 0]
        outa = table[:, 1] + 1j * table[:, 2]
        s1 = table[:, 3] + 1j * table[:, 4]
        sh = table[:, 5] + 1j * table[:, 6]
        result["codes"][code] = {"outa": outa, "s1": s1, "sh": sh}
    table = read_table(folder / "noise.txt", 3)
    result["noise_frequency"] = table[:, 0]
    result["input_noise"] = table[:, 1]
    result["output_noise"] = table[:, 2]
    return result


def simulate_held(header, netlist, root, folder, name, outa_op, times_s, volts_per_fc, shots,
                  thresholds_mv=None):
    deck = transient_deck(header, netlist, root, outa_op, times_s, volts_per_fc, shots, thresholds_mv)
    return held_peaks_mv(run(deck, Path(folder) / name, name), shots)
