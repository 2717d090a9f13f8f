"""Trim search and gain sweep, run by signoff as a command bench at each corner."""

import math
import os
import sys
from pathlib import Path

from tsukra.fit import MeasurementError, bisect_code, interpolated_gain, line_fit
from tsukra.ngspice import override_header, parse_records, run

TARGET_MV_FC = 25.0
SEARCH_CHARGE_FC = 32.0
SWEEP_CHARGES_FC = [4.0, 8.0, 12.0, 16.0, 20.0, 24.0, 28.0, 32.0]
MID_CODE = 8
SEARCH_TEMP = 27
SEARCH_VDD = 1.8
THRESHOLD_FC = 3.0

# supply, trim code, reset, hold and the threshold's sampling window; the model's block decks
# share them and place their own threshold source on SH
PINS = """
.param code=8 charge=16 above=75m

vdd vdd 0 {vdd}
xpins trim3 trim2 trim1 trim0 0 trim_pins code={code} level={vdd}
vreset reset_source 0 pulse({vdd} 0 300n 1n 1n 10u)
rreset reset_source reset 1k
vhold hold_source 0 pulse(0 {vdd} 1.6u 1n 1n 10u)
rhold hold_source hold 1k
vtrack track 0 pwl(0 1 0.95u 1 0.951u 0)
"""

BENCH = PINS + """iq in 0 pulse(0 {charge*1e-15/50e-9} 1u 1n 1n 49n 10u)

xdetector in 0 detector cdet=40p
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 0 tsukra
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load
xthreshold vth xdut.sh track 0 threshold_source above={above}
"""

SHOT = """
alterparam code={code}
alterparam charge={charge}
alterparam above={above:.6g}
reset
tran 1n 2u 0 2n
meas tran base find v(out) at=0.98u
meas tran held find v(out) at=1.9u
echo "shot: code={code} charge={charge} base=$&base held=$&held"
destroy all
"""


def threshold_mv(code, trimmed, gains):
    """The threshold above the SH baseline for a shot at this code.

    The trimmed code takes 3 fC at the target gain, any other code 3 fC of its own gain, read
    from the search's gains.
    """
    gain = TARGET_MV_FC if code == trimmed else interpolated_gain(gains, code)
    if gain <= 0:
        raise MeasurementError(f"gain {gain} at code {code} is not positive")
    return THRESHOLD_FC * gain


def shot_thresholds_v(shots, thresholds_mv=None):
    """Each shot's threshold in volts; without a table every code takes 3 fC at the target gain."""
    volts = []
    for code, _ in shots:
        if code not in range(16):
            raise MeasurementError(f"trim code {code} is outside 0 to 15")
        if thresholds_mv is None:
            above = THRESHOLD_FC * TARGET_MV_FC
        elif code in thresholds_mv:
            above = thresholds_mv[code]
        else:
            raise MeasurementError(f"no threshold for code {code}")
        if not isinstance(above, (int, float)) or not math.isfinite(above) or above <= 0:
            raise MeasurementError(f"threshold {above} mV at code {code} is not a positive number")
        volts.append(above / 1000.0)
    return volts


def deck(header, netlist, root, shots, thresholds_mv=None):
    volts = shot_thresholds_v(shots, thresholds_mv)
    control = "".join(SHOT.format(code=code, charge=charge, above=above)
                      for (code, charge), above in zip(shots, volts))
    return (
        "tsukra trim shots\n"
        + header
        + f".include {netlist}\n"
        + f".include {root}/benches/fixture.spice\n"
        + f".include {root}/cells/csa.spice\n"
        + f".include {root}/cells/shaper.spice\n"
        + f".include {root}/cells/peak_detector.spice\n"
        + f".include {root}/cells/tsukra.spice\n"
        + BENCH
        + ".control\n" + control + ".endc\n.end\n"
    )


def held_peaks_mv(log, shots):
    records = parse_records(log, "shot", ["code", "charge", "base", "held"])
    if len(records) != len(shots):
        raise MeasurementError(f"expected {len(shots)} shots, parsed {len(records)}")
    peaks = []
    for (code, charge), record in zip(shots, records):
        if record["code"] != code or record["charge"] != charge:
            raise MeasurementError(f"shot out of order: {record}")
        peaks.append(1000.0 * (record["held"] - record["base"]))
    return peaks


def simulate(header, netlist, root, folder, name, shots, thresholds_mv=None):
    return held_peaks_mv(run(deck(header, netlist, root, shots, thresholds_mv), folder, name), shots)


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    search_header = override_header(header, temp=SEARCH_TEMP, vdd=SEARCH_VDD)
    run_header = override_header(header)

    def search_gain(code):
        shot = [(code, SEARCH_CHARGE_FC)]
        peak, = simulate(search_header, netlist, root, folder, f"search_{code}", shot)
        return peak / SEARCH_CHARGE_FC

    # one run a code, so that each shot can choose the next
    code, gains = bisect_code(search_gain, TARGET_MV_FC)

    # the untrimmed sweep repeats the trimmed one when the search lands on the mid code
    sweep = [(code, charge) for charge in SWEEP_CHARGES_FC]
    thresholds = {code: threshold_mv(code, code, gains)}
    if code != MID_CODE:
        sweep += [(MID_CODE, charge) for charge in SWEEP_CHARGES_FC]
        thresholds[MID_CODE] = threshold_mv(MID_CODE, code, gains)
    peaks = simulate(run_header, netlist, root, folder, "sweep", sweep, thresholds)
    count = len(SWEEP_CHARGES_FC)
    slope, intercept, inl = line_fit(SWEEP_CHARGES_FC, peaks[:count])
    untrimmed, _, _ = line_fit(SWEEP_CHARGES_FC, peaks[count:] or peaks[:count])

    for searched in sorted(gains):
        print(f"search at code {searched}: {gains[searched]:.4f} mV/fC")
    for swept in sorted(thresholds):
        print(f"threshold at code {swept}: {thresholds[swept]:.2f} mV above SH")
    for charge, peak in zip(SWEEP_CHARGES_FC, peaks[:count]):
        print(f"held at {charge:g} fC: {peak:.2f} mV")
    print(f"code = {code}")
    print(f"gain_mv_fc = {slope:.4f}")
    print(f"gain_untrimmed_mv_fc = {untrimmed:.4f}")
    print(f"inl_mv = {inl:.4f}")
    print(f"intercept_mv = {intercept:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
