"""Channel model in numpy and scipy, its parameters fitted from block simulations at one corner."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from tsukra import blocks
from tsukra.fit import MeasurementError, bisect_code, line_fit
from tsukra.ngspice import header_temperature, override_header
from tsukra.trim import (SEARCH_CHARGE_FC, SEARCH_TEMP, SEARCH_VDD, SWEEP_CHARGES_FC, TARGET_MV_FC, simulate,
                         threshold_mv)

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
LEAKAGE_A = 10e-9
DETECTOR_F = 40e-12

# the bench's charge pulse: 1 ns edges and 50 ns of charge
PULSE_EDGE_S = 1e-9
PULSE_LENGTH_S = 50e-9

# fit bands: the chain passes little above 20 MHz
FIT_STOP_HZ = 20e6
# S1's own loop shows through its input near 15 to 20 MHz, which no preamplifier pole follows
PREAMPLIFIER_FIT_STOP_HZ = 10e6
THIRD_POLE_HZ = (10e6, 10e9)
# the input noise rises past 10 MHz with VIN0 on 40 pF, and the shaper passes little there
NOISE_FIT_HZ = (1e3, 10e6)
FIT_LIMIT = 0.05

TIME_UNIT_S = 1e-9


class Transfer:
    """A rational function of s, held as polynomials in s times 1 ns to keep them well scaled."""

    def __init__(self, numerator, denominator=(1.0,)):
        self.numerator = np.trim_zeros(np.atleast_1d(np.asarray(numerator, dtype=float)), "f")
        self.denominator = np.trim_zeros(np.atleast_1d(np.asarray(denominator, dtype=float)), "f")
        if self.numerator.size == 0:
            self.numerator = np.zeros(1)
        if self.denominator.size == 0 or not np.any(self.denominator):
            raise MeasurementError("a transfer function needs a denominator")

    @classmethod
    def s(cls):
        return cls([1.0 / TIME_UNIT_S, 0.0])

    @staticmethod
    def lift(value):
        return value if isinstance(value, Transfer) else Transfer([float(value)])

    def __add__(self, other):
        other = Transfer.lift(other)
        return Transfer(np.polyadd(np.polymul(self.numerator, other.denominator),
                                   np.polymul(other.numerator, self.denominator)),
                        np.polymul(self.denominator, other.denominator))

    __radd__ = __add__

    def __mul__(self, other):
        other = Transfer.lift(other)
        return Transfer(np.polymul(self.numerator, other.numerator),
                        np.polymul(self.denominator, other.denominator))

    __rmul__ = __mul__

    def __truediv__(self, other):
        other = Transfer.lift(other)
        return Transfer(np.polymul(self.numerator, other.denominator),
                        np.polymul(self.denominator, other.numerator))

    def __rtruediv__(self, other):
        return Transfer.lift(other) / self

    def __pow__(self, power):
        result = Transfer([1.0])
        for _ in range(power):
            result = result * self
        return result

    def closed(self):
        """loop / (1 + loop), without the common factors that the plain division keeps."""
        return Transfer(self.numerator, np.polyadd(self.denominator, self.numerator))

    def at(self, frequency_hz):
        p = 2j * np.pi * np.asarray(frequency_hz, dtype=float) * TIME_UNIT_S
        return np.polyval(self.numerator, p) / np.polyval(self.denominator, p)

    def response(self, time_s, drive):
        """Output for a drive sampled on an even time grid that starts at rest."""
        time_s = np.asarray(time_s, dtype=float)
        if len(self.numerator) > len(self.denominator):
            raise MeasurementError("an improper transfer function has no time response")
        _, output, _ = signal.lsim((self.numerator, self.denominator), np.asarray(drive, dtype=float),
                                   time_s / TIME_UNIT_S)
        return np.asarray(output, dtype=float)


def second_order(frequency_hz, quality):
    s = Transfer.s()
    omega = 2 * np.pi * frequency_hz
    return 1 / (1 + s / (quality * omega) + (s / omega) ** 2)


def cr_rc(tau_s):
    """Ideal CR-RC of equal time constants, unit gain on the CR's pass band."""
    s = Transfer.s()
    return s * tau_s / (1 + s * tau_s) ** 2


# blocks

@dataclass
class Preamplifier:
    rf: float
    cf: float
    ctot: float
    unity_hz: float
    second_pole_hz: float
    third_pole_hz: float = 1e15

    def parts(self, cdet=None):
        s = Transfer.s()
        # the fitted Ctot is what the series noise sees with the bench's 40 pF detector, and
        # another detector moves it one for one
        ctot = self.ctot + (0.0 if cdet is None else cdet - DETECTOR_F)
        if ctot <= self.cf:
            raise MeasurementError(f"a detector of {cdet:g} F leaves no input capacitance in the model")
        feedback = self.rf / (1 + s * self.rf * self.cf)
        beta = (1 + s * self.rf * self.cf) / (1 + s * self.rf * ctot)
        gain = 2 * np.pi * self.unity_hz / (s * (1 + s / (2 * np.pi * self.second_pole_hz))
                                            * (1 + s / (2 * np.pi * self.third_pole_hz)))
        return feedback, beta, gain * beta

    def transimpedance(self, cdet=None):
        """OUTA over the current drawn from IN: Rf || Cf times T / (1 + T)."""
        feedback, _, loop = self.parts(cdet)
        return feedback * loop.closed()

    def noise_gain(self, cdet=None):
        """OUTA over a voltage in series with the core's input: (1 / beta) T / (1 + T)."""
        _, beta, loop = self.parts(cdet)
        return loop.closed() / beta

    def loop_gain(self, frequency_hz, cdet=None):
        return self.parts(cdet)[2].at(frequency_hz)


@dataclass
class FirstStage:
    """S1: C1 with R_pz into R2 || C2, so -(R2 / R_pz) (1 + s R_pz C1) / (1 + s R2 C2)."""
    gain: float
    zero_s: float
    pole_s: float
    amplifier_hz: float
    amplifier_q: float

    def transfer(self):
        s = Transfer.s()
        return (-self.gain * (1 + s * self.zero_s) / (1 + s * self.pole_s)
                * second_order(self.amplifier_hz, self.amplifier_q))


@dataclass
class SecondStage:
    """S2: R3 into R4 || C4, so -(R4 / R3) / (1 + s R4 C4); R3 follows the code."""
    gain: float
    pole_s: float
    amplifier_hz: float
    amplifier_q: float
    third_pole_hz: float = 1e15

    def transfer(self):
        s = Transfer.s()
        return (-self.gain / ((1 + s * self.pole_s) * (1 + s / (2 * np.pi * self.third_pole_hz)))
                * second_order(self.amplifier_hz, self.amplifier_q))


@dataclass
class SeriesNoise:
    """Input-referred voltage noise of the preamplifier in V^2/Hz: white, 1/f, and the VIN0
    filter's resistor noise, flat up to the filter's corner and falling as 1/f^2 above it."""
    white: float
    flicker: float
    filter: float
    corner_hz: float

    def density(self, frequency_hz):
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        return self.white + self.flicker / frequency_hz + self.filter / (frequency_hz ** 2 + self.corner_hz ** 2)


# fits

def fit_transfer(frequency_hz, measured, build, guess, what, bounded=None):
    """Least squares on the log of model over measurement; every parameter is positive, and
    bounded maps a parameter's index to its (lowest, highest) value."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    band = frequency_hz <= FIT_STOP_HZ

    def residual(logs):
        ratio = build(*np.exp(logs)).at(frequency_hz[band]) / measured[band]
        error = np.log(ratio)
        return np.concatenate([error.real, error.imag])

    if bounded:
        lower = np.full(len(guess), -np.inf)
        upper = np.full(len(guess), np.inf)
        for index, limits in bounded.items():
            lower[index], upper[index] = np.log(limits)
        result = optimize.least_squares(residual, np.log(guess), method="trf", bounds=(lower, upper))
    else:
        result = optimize.least_squares(residual, np.log(guess), method="lm")
    parameters = np.exp(result.x)
    check_fit(build(*parameters).at(frequency_hz[band]) / measured[band], what)
    return parameters


def check_fit(ratio, what="transfer"):
    worst = float(np.max(np.abs(np.abs(ratio) - 1)))
    if not np.isfinite(worst) or worst > FIT_LIMIT:
        raise MeasurementError(f"fitted {what} is off by {100 * worst:.1f}% in its band")
    return worst


def fit_preamplifier(frequency_hz, transimpedance, noise_gain):
    """Rf, Cf, the total input capacitance and the core's gain, from OUTA's transimpedance
    and the noise gain together; Ctot and the core's unity gain are hard to tell apart from
    the transimpedance alone."""
    band = frequency_hz <= PREAMPLIFIER_FIT_STOP_HZ

    def residual(logs):
        model = Preamplifier(*np.exp(logs))
        impedance = np.log(model.transimpedance().at(frequency_hz[band]) / transimpedance[band])
        gain = np.log(np.abs(model.noise_gain().at(frequency_hz[band])) / noise_gain[band])
        # the transimpedance carries the signal, so it weighs more
        return np.concatenate([3 * impedance.real, 3 * impedance.imag, gain])

    # a third pole takes the S1 input's loading toward the band's end, which moved a two-pole
    # fit by up to 4.9% at slow_cold; it is held under 10 GHz, because a pole that runs off
    # to 1e38 Hz where the band cannot see it ruins the time response's precision
    guess = [abs(transimpedance[0]), 200e-15, 42e-12, 2e9, 30e6, 100e6]
    lower = np.full(len(guess), -np.inf)
    upper = np.full(len(guess), np.inf)
    lower[-1], upper[-1] = np.log(THIRD_POLE_HZ)
    result = optimize.least_squares(residual, np.log(guess), method="trf", bounds=(lower, upper))
    model = Preamplifier(*np.exp(result.x))
    check_fit(model.transimpedance().at(frequency_hz[band]) / transimpedance[band],
              "preamplifier transimpedance")
    check_fit(np.abs(model.noise_gain().at(frequency_hz[band])) / noise_gain[band],
              "preamplifier noise gain")
    return model


def fit_first_stage(frequency_hz, transfer, zero_guess):
    gain = abs(transfer[0])
    parameters = fit_transfer(
        frequency_hz, transfer,
        lambda *p: FirstStage(*p).transfer(),
        [gain, zero_guess, 75e-9, 40e6, 0.8], "S1 transfer")
    return FirstStage(*parameters)


def fit_second_stage(frequency_hz, transfer):
    # a third pole near 30 MHz: at ss, -20 C and 1.62 V the two-pole amplifier left the fit
    # 5% off at 20 MHz, and 1% with it; it is held between 10 MHz and 10 GHz as the
    # preamplifier's is
    parameters = fit_transfer(
        frequency_hz, transfer,
        lambda *p: SecondStage(*p).transfer(),
        [abs(transfer[0]), 75e-9, 40e6, 0.8, 100e6], "S2 transfer",
        bounded={4: THIRD_POLE_HZ})
    return SecondStage(*parameters)


def fit_series_noise(frequency_hz, input_noise, output_noise, transimpedance, temperature_c, rf):
    """Input-referred voltage noise of the preamplifier, after the parallel noise of Rf and the
    leakage, referred to the same input, is taken off. ngspice gives spectra in V/rtHz."""
    noise_gain = output_noise / input_noise
    parallel = parallel_density(temperature_c, rf) * np.abs(transimpedance) ** 2 / noise_gain ** 2
    series = input_noise ** 2 - parallel
    band = (frequency_hz >= NOISE_FIT_HZ[0]) & (frequency_hz <= NOISE_FIT_HZ[1])
    if np.any(series[band] <= 0):
        raise MeasurementError("the parallel noise exceeds the preamplifier's input noise")
    f = frequency_hz[band]

    # linear in the three densities for a given filter corner, so only the corner is searched;
    # relative errors, so every decade counts alike
    def solve(log_corner):
        columns = [np.ones_like(f), 1 / f, 1 / (f ** 2 + np.exp(log_corner) ** 2)]
        rows = np.stack(columns, axis=1) / series[band][:, None]
        return optimize.nnls(rows, np.ones_like(f))

    search = optimize.minimize_scalar(lambda log_corner: solve(log_corner)[1],
                                      bounds=(math.log(NOISE_FIT_HZ[0] / 10), math.log(NOISE_FIT_HZ[1])),
                                      method="bounded")
    terms, _ = solve(search.x)
    fitted = SeriesNoise(*terms, math.exp(search.x))
    worst = np.max(np.abs(fitted.density(f) / series[band] - 1))
    if not np.isfinite(worst) or worst > FIT_LIMIT:
        raise MeasurementError(f"fitted input noise is off by {100 * worst:.1f}% in its band")
    return fitted


def parallel_density(temperature_c, rf):
    """Current noise at IN, A^2/Hz: Rf's thermal noise and the leakage's shot noise."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / rf + 2 * ELECTRON * LEAKAGE_A


# responses

def charge_pulse(time_s, charge_c=1e-15):
    """The bench's current pulse drawn from IN, with its 1 ns edges."""
    current = charge_c / PULSE_LENGTH_S
    edges = [0.0, PULSE_EDGE_S, PULSE_LENGTH_S, PULSE_LENGTH_S + PULSE_EDGE_S]
    return np.interp(time_s, edges, [0.0, current, current, 0.0], left=0.0, right=0.0)


def peak_per_coulomb(chain, time_s=None):
    """Largest output of a chain for the bench's charge pulse, per coulomb."""
    if time_s is None:
        time_s = np.arange(0, 2e-6, 0.1e-9)
    output = chain.response(time_s, charge_pulse(time_s, 1e-15))
    return float(np.max(output)) / 1e-15


def noise_charge(series, parallel, noise_gain, transimpedance, shaper, volts_per_coulomb):
    """Equivalent noise charge in coulombs rms: series (V^2/Hz) and parallel (A^2/Hz) densities,
    as functions of frequency, through the chain's transfers, over the signal's peak."""
    frequency = np.logspace(0, 10, 5001)
    weight = np.abs(shaper.at(frequency)) ** 2
    output = (series(frequency) * np.abs(noise_gain.at(frequency)) ** 2
              + parallel(frequency) * np.abs(transimpedance.at(frequency)) ** 2) * weight
    total = np.trapezoid(output * frequency, np.log(frequency))
    if not np.isfinite(total) or total <= 0:
        raise MeasurementError("the integrated output noise is not a positive number")
    return math.sqrt(total) / abs(volts_per_coulomb)


# the channel at one supply and temperature

class Point:
    """Fitted blocks and the preamplifier's pulse at one supply and temperature."""

    def __init__(self, header, netlist, root, folder, name):
        self.header = header
        self.netlist = netlist
        self.root = root
        self.folder = Path(folder)
        self.name = name
        self.temperature = header_temperature(header)
        self.shots = 0

        data = blocks.simulate_ac(header, netlist, root, folder, f"{name}_ac")
        frequency = data["frequency"]
        mid = data["codes"][blocks.MID_CODE]
        self.outa_op = data["outa_op"]

        if not np.allclose(data["noise_frequency"], frequency):
            raise MeasurementError("the noise and ac sweeps have different frequencies")
        self.preamplifier = fit_preamplifier(frequency, mid["outa"], data["output_noise"] / data["input_noise"])
        self.first = fit_first_stage(frequency, mid["s1"] / mid["outa"],
                                     self.preamplifier.rf * self.preamplifier.cf)
        self.second = {code: fit_second_stage(frequency, data["codes"][code]["sh"] / data["codes"][code]["s1"])
                       for code in blocks.TRIM_CODES}
        self.noise = fit_series_noise(frequency, data["input_noise"], data["output_noise"], mid["outa"],
                                      self.temperature, self.preamplifier.rf)

        # the modelled OUTA pulse for 1 fC, fine where the shaper peaks and coarser later
        fine = np.arange(0, 2e-6, 0.1e-9)
        volts = self.preamplifier.transimpedance().response(fine, charge_pulse(fine, 1e-15))
        self.pulse_times = np.concatenate([np.arange(0, 300e-9, 2e-9), np.arange(300e-9, 1000.1e-9, 10e-9)])
        self.pulse_volts = np.interp(self.pulse_times, fine, volts)

    def chain(self, code, cdet=None):
        return self.preamplifier.transimpedance(cdet) * self.first.transfer() * self.second[code].transfer()

    def sh_peak_mv(self, charge_fc, code):
        """Linear SH peak above its baseline from the fitted transfers alone."""
        return peak_per_coulomb(self.chain(code)) * charge_fc * 1e-15 * 1000.0

    def held_mv(self, shots, thresholds_mv=None):
        self.shots += 1
        return blocks.simulate_held(self.header, self.netlist, self.root, self.folder,
                                    f"{self.name}_held_{self.shots}", self.outa_op,
                                    self.pulse_times, self.pulse_volts, shots, thresholds_mv)

    def enc_e(self, cdet, code):
        preamplifier = self.preamplifier
        shaper = self.first.transfer() * self.second[code].transfer()
        chain = preamplifier.transimpedance(cdet) * shaper
        parallel = parallel_density(self.temperature, preamplifier.rf)
        charge = noise_charge(self.noise.density, lambda f: np.full_like(f, parallel),
                              preamplifier.noise_gain(cdet), preamplifier.transimpedance(cdet),
                              shaper, peak_per_coulomb(chain))
        return charge / ELECTRON


class ChannelModel:
    """The model at one corner: the search point (its process at 27 C and 1.8 V) and its own point."""

    def __init__(self, search, own):
        self.search = search
        self.own = own
        self.held = {}

        # a block transient for each code that the bisection asks for, because the detector's
        # error moves with the peak height and slow_cold sits 0.9% from its flip point
        def search_gain(code):
            peak, = search.held_mv([(code, SEARCH_CHARGE_FC)])
            return peak / SEARCH_CHARGE_FC

        self.code, self.search_gains = bisect_code(search_gain, TARGET_MV_FC)

    def held_mv(self, charges_fc, code=None):
        """Held peaks above baseline (mV) at the corner's own supply and temperature.

        Charges not simulated before at this code run as one more block transient deck, with the
        threshold at 3 fC of the code's gain as in the trim bench.
        """
        code = self.code if code is None else code
        missing = [(code, float(charge)) for charge in charges_fc if (code, float(charge)) not in self.held]
        missing = list(dict.fromkeys(missing))
        if missing:
            thresholds = {code: threshold_mv(code, self.code, self.search_gains)}
            for shot, peak in zip(missing, self.own.held_mv(missing, thresholds)):
                self.held[shot] = peak
        return [self.held[(code, float(charge))] for charge in charges_fc]

    def fit(self, code=None):
        return line_fit(SWEEP_CHARGES_FC, self.held_mv(SWEEP_CHARGES_FC, code))

    def gain_mv_fc(self, code=None):
        return self.fit(code)[0]

    def inl_mv(self, code=None):
        return self.fit(code)[2]

    def enc_e(self, cdet_farad, code=None):
        """Electrons rms at SH, from the preamplifier's noise with the fitted shaper."""
        return self.own.enc_e(cdet_farad, self.code if code is None else code)


def build_model(header_text, netlist_path, root, folder):
    """Every block simulation of this header's corner, and the model's trim search."""
    search = Point(override_header(header_text, temp=SEARCH_TEMP, vdd=SEARCH_VDD), netlist_path, root,
                   folder, "search")
    own = Point(override_header(header_text), netlist_path, root, folder, "own")
    model = ChannelModel(search, own)
    model.held_mv(SWEEP_CHARGES_FC)
    return model


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    model = build_model(header, netlist, root, folder)
    gain = model.gain_mv_fc()
    inl = model.inl_mv()
    enc = model.enc_e(DETECTOR_F)

    peaks = simulate(override_header(header), netlist, root, folder, "transistors",
                     [(model.code, charge) for charge in SWEEP_CHARGES_FC])
    transistor_gain, _, transistor_inl = line_fit(SWEEP_CHARGES_FC, peaks)

    own = model.own
    amp = own.preamplifier
    print(f"preamplifier: Rf {amp.rf / 1e3:.1f} kohm, Cf {amp.cf * 1e15:.1f} fF, "
          f"Ctot {amp.ctot * 1e12:.2f} pF, core unity gain {amp.unity_hz / 1e9:.3f} GHz, "
          f"second pole {amp.second_pole_hz / 1e6:.1f} MHz, third pole {amp.third_pole_hz / 1e6:.1f} MHz, "
          f"loop gain at 1 MHz "
          f"{abs(amp.loop_gain(1e6)):.1f}")
    print(f"shaper s1: gain {own.first.gain:.4f}, zero {own.first.zero_s * 1e9:.1f} ns, "
          f"pole {own.first.pole_s * 1e9:.1f} ns, amplifier {own.first.amplifier_hz / 1e6:.1f} MHz")
    second = own.second[model.code]
    print(f"shaper s2 at code {model.code}: gain {second.gain:.4f}, pole {second.pole_s * 1e9:.1f} ns, "
          f"amplifier {second.amplifier_hz / 1e6:.1f} MHz")
    print(f"series noise: white {math.sqrt(own.noise.white) * 1e9:.3f} nV/rtHz, "
          f"1/f {own.noise.flicker:.3g} V^2, VIN0 filter {math.sqrt(own.noise.filter) / own.noise.corner_hz * 1e9:.1f} "
          f"nV/rtHz up to {own.noise.corner_hz / 1e3:.2f} kHz")
    for searched in sorted(model.search_gains):
        print(f"model search at code {searched}: {model.search_gains[searched]:.4f} mV/fC")
    for charge, held, transistor in zip(SWEEP_CHARGES_FC, model.held_mv(SWEEP_CHARGES_FC), peaks):
        linear = own.sh_peak_mv(charge, model.code)
        print(f"at {charge:g} fC: model held {held:.2f} mV, linear sh peak {linear:.2f} mV, "
              f"transistors held {transistor:.2f} mV")
    print(f"code = {model.code}")
    print(f"gain_mv_fc = {gain:.4f}")
    print(f"inl_mv = {inl:.4f}")
    print(f"enc_e = {enc:.1f}")
    print(f"transistor_gain_mv_fc = {transistor_gain:.4f}")
    print(f"transistor_inl_mv = {transistor_inl:.4f}")
    print(f"gain_error_pct = {100 * (gain - transistor_gain) / transistor_gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
