import math

import numpy as np


class MeasurementError(ValueError):
    pass


def line_fit(charges_fc, peaks_mv):
    """Least-squares line through the held peaks.

    Returns the slope (mV/fC), the intercept (mV) and the integral nonlinearity, the largest
    absolute deviation of a peak from that line (mV).
    """
    charges = np.asarray(charges_fc, dtype=float)
    peaks = np.asarray(peaks_mv, dtype=float)
    if charges.ndim != 1 or charges.shape != peaks.shape:
        raise MeasurementError("charges and peaks must be equal-length lists")
    if len(charges) < 3:
        raise MeasurementError("a line fit with INL needs at least three points")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise MeasurementError("a charge or peak is not a finite number")
    if np.ptp(charges) == 0:
        raise MeasurementError("the charges must differ")

    slope, intercept = np.polyfit(charges, peaks, 1)
    residuals = peaks - (slope * charges + intercept)
    return float(slope), float(intercept), float(np.max(np.abs(residuals)))


def nearest_code(gains, target):
    """The code whose gain lies nearest the target; on a tie the lower code wins."""
    if not gains:
        raise MeasurementError("no gain was measured")
    best = None
    for code in sorted(gains):
        gain = gains[code]
        if not isinstance(gain, (int, float)) or not math.isfinite(gain):
            raise MeasurementError(f"gain at code {code} is not a finite number")
        distance = abs(gain - target)
        if best is None or distance < best[1]:
            best = (code, distance)
    return best[0]


def bisect_code(gain_of, target, lowest=0, highest=15):
    """The code nearest the target on a gain that is monotonic in the code, either way round.

    gain_of(code) is called for the two end codes and then for about four codes between them,
    never twice for one code. Returns the code and the gains that were measured.
    """
    gains = {}

    def gain(code):
        if code not in gains:
            value = gain_of(code)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"gain at code {code} is not a finite number")
            gains[code] = float(value)
        return gains[code]

    if highest <= lowest:
        raise MeasurementError("the code range is empty")
    low, high = lowest, highest
    if gain(high) == gain(low):
        raise MeasurementError("the gain does not move with the code")
    sense = 1.0 if gain(high) > gain(low) else -1.0
    if sense * target <= sense * gain(low):
        return low, gains
    if sense * target >= sense * gain(high):
        return high, gains

    while high - low > 1:
        middle = (low + high) // 2
        if sense * gain(middle) <= sense * target:
            low = middle
        else:
            high = middle

    ordered = [gains[code] for code in sorted(gains)]
    if any(sense * (later - earlier) <= 0 for earlier, later in zip(ordered, ordered[1:])):
        raise MeasurementError(f"the gain is not monotonic in the code: {gains}")
    return nearest_code({low: gains[low], high: gains[high]}, target), gains


def interpolated_gain(gains, code):
    """Gain at a code, linear between the nearest codes that were measured on either side."""
    if not gains:
        raise MeasurementError("no gain was measured")
    for measured, gain in gains.items():
        if not isinstance(gain, (int, float)) or not math.isfinite(gain):
            raise MeasurementError(f"gain at code {measured} is not a finite number")
    if code in gains:
        return float(gains[code])
    below = [measured for measured in gains if measured < code]
    above = [measured for measured in gains if measured > code]
    if not below or not above:
        raise MeasurementError(f"code {code} lies outside the measured codes {sorted(gains)}")
    low, high = max(below), min(above)
    share = (code - low) / (high - low)
    return float(gains[low] + share * (gains[high] - gains[low]))
