"""Noise pedestal of OUT's empty level and noise bias of the held peak, an estimate from seeded noise."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tsukra.blocks import CHANNEL, includes, parse_table
from tsukra.fit import MeasurementError
from tsukra.ngspice import header_supply, run

CODE = 8
CHARGE_FC = 16
THRESHOLD_ABOVE_V = 0.075
SEEDS = list(range(1, 13))
WORKERS = 2

NOISE_SWEEP = "dec 20 1k 100Meg"
NOISE_POINTS = 101

# one cycle: reset, the threshold sampled from SH while no noise is on, then a long follow with
# noise before the 16 fC event
RESET_END_S = 300e-9
TRACK_END_S = 950e-9
NOISE_START_S = 1e-6
STATS_START_S = 1.5e-6
EVENT_S = 8e-6
EMPTY_S = EVENT_S - 20e-9
HOLD_S = EVENT_S + 600e-9
READ_S = EVENT_S + 900e-9
STOP_S = EVENT_S + 1e-6
NOISE_STEP_S = 2e-9

FIXTURE = """
.param code={code} charge={charge} above={above:g}

vdd vdd 0 {{vdd}}
xpins trim3 trim2 trim1 trim0 0 trim_pins code={{code}} level={{vdd}}
vreset reset_source 0 pwl(0 {{vdd}} {reset_end:g} {{vdd}} {reset_fall:g} 0)
rreset reset_source reset 1k
vhold hold_source 0 pwl(0 0 {hold:g} 0 {hold_rise:g} {{vdd}})
rhold hold_source hold 1k
vtrack track 0 pwl(0 {{vdd}} {track_end:g} {{vdd}} {track_fall:g} 0)
iq in 0 pulse(0 {{charge*1e-15/50e-9}} {event:g} 1n 1n 49n 1)
xdetector in 0 detector cdet=40p
xcsa in outa vin0_csa vdd 0 ib_csa csa
"""


def fixture():
    return FIXTURE.format(code=CODE, charge=CHARGE_FC, reset_end=RESET_END_S, reset_fall=RESET_END_S + 1e-9,
                          hold=HOLD_S, hold_rise=HOLD_S + 1e-9, track_end=TRACK_END_S,
                          track_fall=TRACK_END_S + 1e-9, above=THRESHOLD_ABOVE_V, event=EVENT_S)


def noise_deck(header, netlist, root):
    """Input noise referred to a series source at the core's non-inverting input, and SH's own noise."""
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v(outa) vseries {NOISE_SWEEP}",
        "setplot noise1",
        "wrdata input_noise.txt inoise_spectrum",
        "setplot noise2",
        'echo "outa_noise: total=$&onoise_total"',
        f"noise v(sh) vseries {NOISE_SWEEP}",
        "setplot noise4",
        'echo "sh_noise: total=$&onoise_total"',
    ]
    return ("tsukra noise pedestal, input noise\n" + header
            + includes(netlist, root, ["csa", "shaper", "peak_detector"]) + fixture()
            + "vseries vin0 vin0_csa dc 0 ac 0\n" + CHANNEL
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def noise_source(times_s, volts):
    """The series source as a PWL, or a plain 0 V source for the noiseless run."""
    if times_s is None:
        return "vseries vin0 vin0_csa dc 0\n"
    points = [f"+ 0 0 {NOISE_START_S:.9g} 0"]
    points += [f"+ {NOISE_START_S + time:.9g} {value:.6e}" for time, value in zip(times_s[1:], volts[1:])]
    return "vseries vin0 vin0_csa pwl(\n" + "\n".join(points) + "\n+ )\n"


def transient_deck(header, netlist, root, times_s=None, volts=None):
    control = [
        "save v(sh) v(out) v(vth)",
        f"tran 1n {STOP_S:g} 0 {NOISE_STEP_S:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata record.txt v(sh) v(out) v(vth)",
    ]
    return ("tsukra noise pedestal, transient\n" + header
            + includes(netlist, root, ["csa", "shaper", "peak_detector"]) + fixture()
            + noise_source(times_s, volts) + CHANNEL
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def read_named_table(path, names, run):
    """A wrdata table whose header line must name exactly these columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"the {run} wrote no {path.name}")
    text = path.read_text()
    found = next((line.split() for line in text.splitlines() if line.strip()), [])
    if found != names:
        raise MeasurementError(f"{path.name} does not hold {', '.join(names)}")
    return parse_table(text, len(names))


def read_noise_table(path):
    """Frequency and input-referred density (V/sqrt(Hz)) from the .noise run's wrdata file."""
    path = Path(path)
    table = read_named_table(path, ["frequency", "inoise_spectrum"], "noise run")
    if len(table) != NOISE_POINTS:
        raise MeasurementError(f"{path.name} has {len(table)} points, expected {NOISE_POINTS}")
    if np.any(table[:, 1] <= 0):
        raise MeasurementError(f"{path.name} holds a density that is not positive")
    return table[:, 0], table[:, 1]


def synthesize(frequencies_hz, density, duration_s, step_s, seed):
    """A noise record whose spectrum follows a one-sided density in V/sqrt(Hz).

    The density is interpolated on log scales between the table's points and taken as zero
    outside them, so the record carries no power below the table or above its top.
    """
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies_hz.ndim != 1 or frequencies_hz.shape != density.shape or len(frequencies_hz) < 2:
        raise MeasurementError("the noise density needs matching frequencies and values")
    if np.any(np.diff(frequencies_hz) <= 0) or frequencies_hz[0] <= 0 or np.any(density <= 0):
        raise MeasurementError("the noise density needs rising positive frequencies and positive values")
    count = int(round(duration_s / step_s))
    if count < 16:
        raise MeasurementError("the noise record is too short for its step")

    bins = np.fft.rfftfreq(count, step_s)
    power = np.zeros(len(bins))
    inside = (bins >= frequencies_hz[0]) & (bins <= frequencies_hz[-1])
    power[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequencies_hz), 2 * np.log(density)))

    # each bin gets its share S(f) df of the variance, split between the two quadratures
    generator = np.random.default_rng(seed)
    amplitude = np.sqrt(power * count / (2 * step_s)) / math.sqrt(2)
    spectrum = amplitude * (generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins)))
    spectrum[0] = 0
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    volts = np.fft.irfft(spectrum, count)
    return np.arange(count) * step_s, volts


def band_power(frequencies_hz, density, low_hz, high_hz):
    """Integral of the squared density over a band, with the interpolation that synthesize uses."""
    grid = np.geomspace(max(low_hz, frequencies_hz[0]), min(high_hz, frequencies_hz[-1]), 4001)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies_hz), 2 * np.log(density)))
    return float(np.trapezoid(values, grid))


def read_record(path):
    """Time, SH, OUT and VTH from the transient's wrdata file."""
    path = Path(path)
    table = read_named_table(path, ["time", "v(sh)", "v(out)", "v(vth)"], "transient")
    if table[0, 0] > STATS_START_S or table[-1, 0] < READ_S:
        raise MeasurementError(f"{path.name} does not cover {STATS_START_S:g} to {READ_S:g} s")
    return table


def level_at(times_s, values, time_s):
    if not times_s[0] <= time_s <= times_s[-1]:
        raise MeasurementError(f"{time_s:g} s is outside the record")
    return float(np.interp(time_s, times_s, values))


def window_stats(times_s, values, start_s, stop_s):
    """Time-weighted mean and rms about that mean over a window of a record with uneven steps."""
    times_s = np.asarray(times_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (times_s[0] <= start_s < stop_s <= times_s[-1]):
        raise MeasurementError(f"the record does not cover {start_s:g} to {stop_s:g} s")
    inside = (times_s > start_s) & (times_s < stop_s)
    grid = np.concatenate([[start_s], times_s[inside], [stop_s]])
    levels = np.interp(grid, times_s, values)
    width = stop_s - start_s
    mean = np.trapezoid(levels, grid) / width
    variance = np.trapezoid((levels - mean) ** 2, grid) / width
    return float(mean), float(math.sqrt(max(variance, 0.0)))


def cycle_figures(table):
    """SH's mean and rms while empty, OUT's empty level, VTH and the held 16 fC, in volts."""
    times, sh, out, vth = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    mean, rms = window_stats(times, sh, STATS_START_S, EMPTY_S)
    empty = level_at(times, out, EMPTY_S)
    return {"sh_mean": mean, "sh_rms": rms, "out_empty": empty, "vth": level_at(times, vth, EMPTY_S),
            "held": level_at(times, out, READ_S) - empty}


def summarize(noisy, noiseless):
    """The printed estimate, in mV, from the seeded cycles and the noiseless one."""
    if not noisy:
        raise MeasurementError("no seeded cycle to estimate from")
    pedestals = np.array([cycle["out_empty"] - cycle["sh_mean"] for cycle in noisy])
    biases = np.array([cycle["held"] - noiseless["held"] for cycle in noisy])
    spread = (lambda values: float(np.std(values, ddof=1)) if len(values) > 1 else float("nan"))
    return {
        "seeds": len(noisy),
        "sh_mean_mv": 1e3 * float(np.mean([cycle["sh_mean"] for cycle in noisy])),
        "sh_mean_noiseless_mv": 1e3 * noiseless["sh_mean"],
        "sh_rms_mv": 1e3 * float(np.sqrt(np.mean([cycle["sh_rms"] ** 2 for cycle in noisy]))),
        "vth_above_sh_mv": 1e3 * float(np.mean([cycle["vth"] - cycle["sh_mean"] for cycle in noisy])),
        "pedestal_mv": 1e3 * float(np.mean(pedestals)),
        "pedestal_spread_mv": 1e3 * spread(pedestals),
        "pedestal_noiseless_mv": 1e3 * (noiseless["out_empty"] - noiseless["sh_mean"]),
        "held_16fc_mv": 1e3 * float(np.mean([cycle["held"] for cycle in noisy])),
        "held_16fc_noiseless_mv": 1e3 * noiseless["held"],
        "noise_bias_mv": 1e3 * float(np.mean(biases)),
        "noise_bias_spread_mv": 1e3 * spread(biases),
    }


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    header_supply(header)

    log = run(noise_deck(header, netlist, root), folder / "noise", "noise")
    frequencies, density = read_noise_table(folder / "noise" / "input_noise.txt")
    totals = {}
    for line in log.splitlines():
        tag, _, body = line.strip().partition(": total=")
        if tag in ("outa_noise", "sh_noise"):
            try:
                totals[tag] = float(body)
            except ValueError:
                raise MeasurementError(f"unparsed noise total: {line.strip()}") from None
    if set(totals) != {"outa_noise", "sh_noise"}:
        raise MeasurementError("the noise run printed no total at OUTA or SH")

    duration = STOP_S - NOISE_START_S
    records = {seed: synthesize(frequencies, density, duration, NOISE_STEP_S, seed) for seed in SEEDS}

    def simulate(seed):
        name = "noiseless" if seed is None else f"seed_{seed}"
        times, volts = records[seed] if seed is not None else (None, None)
        run(transient_deck(header, netlist, root, times, volts), folder / name, name)
        return cycle_figures(read_record(folder / name / "record.txt"))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        cycles = list(pool.map(simulate, [None, *SEEDS]))
    estimate = summarize(cycles[1:], cycles[0])

    record_rms = math.sqrt(band_power(frequencies, density, 1 / duration, 1 / (2 * NOISE_STEP_S)))
    print(f"an estimate: ngspice devices are silent in a transient, so {len(SEEDS)} seeded records of "
          f"{duration * 1e6:g} us of the input noise from .noise (white and 1/f, {1 / duration:g} Hz to "
          f"{frequencies[-1]:g} Hz) drive a series source at the core's non-inverting input")
    print(f"code {CODE}, VTH sampled from SH before the noise starts plus {THRESHOLD_ABOVE_V * 1e3:g} mV, "
          f"statistics from {STATS_START_S * 1e6:g} to {EMPTY_S * 1e6:g} us, {CHARGE_FC} fC at "
          f"{EVENT_S * 1e6:g} us, HOLD at {HOLD_S * 1e6:g} us, read at {READ_S * 1e6:g} us")
    print(f"seeds = {estimate['seeds']}")
    print(f"input_noise_rms_uv = {record_rms * 1e6:.2f}")
    print(f"sh_noise_analysis_mv = {totals['sh_noise'] * 1e3:.3f}")
    for name in ("sh_mean_mv", "sh_mean_noiseless_mv", "sh_rms_mv", "vth_above_sh_mv", "pedestal_mv", "pedestal_spread_mv",
                 "pedestal_noiseless_mv", "held_16fc_mv", "held_16fc_noiseless_mv", "noise_bias_mv",
                 "noise_bias_spread_mv"):
        print(f"{name} = {estimate[name]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError) as error:
        print(f"noise pedestal failed: {error}", file=sys.stderr)
        sys.exit(1)
