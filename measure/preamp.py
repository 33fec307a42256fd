"""Gain and high-pass corner of the preamplifier from an AC sweep."""

import numpy as np

from .wrdata import MeasureError

MIDBAND_HZ = 40.0


def _check_sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 3 or frequency.size != response.size:
        raise MeasureError("AC sweep too short")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency not positive and increasing")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("response is zero or not finite")
    return frequency, response


def gain_db_at(frequency, response, at=MIDBAND_HZ):
    """|response| in dB at one frequency, interpolated on a log frequency axis."""
    frequency, response = _check_sweep(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.3g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(np.abs(response))))


def gain_error_db(frequency, vin, vout, ratio, at=MIDBAND_HZ):
    """Distance in dB of |vout/vin| at 40 Hz from the capacitor ratio, always positive."""
    vin = np.asarray(vin, dtype=complex)
    if np.any(vin == 0):
        raise MeasureError("input vector is zero")
    response = np.asarray(vout, dtype=complex) / vin
    return abs(gain_db_at(frequency, response, at) - 20 * np.log10(ratio))


def highpass_corner_hz(frequency, response, at=MIDBAND_HZ):
    """Frequency below `at` where the gain is 3.01 dB under the gain at `at`.

    The crossing nearest below `at` is taken and interpolated on log axes. A
    response that stays above the level down to the lowest swept frequency
    has no corner in range, and fails.
    """
    frequency, response = _check_sweep(frequency, response)
    level = gain_db_at(frequency, response, at) - 10 * np.log10(2)
    gain = 20 * np.log10(np.abs(response))
    below = np.nonzero((gain < level) & (frequency < at))[0]
    if below.size == 0:
        raise MeasureError(f"no -3 dB point between {frequency[0]:.3g} and {at:.3g} Hz")
    index = below[-1]
    if index + 1 >= frequency.size or gain[index + 1] < level:
        raise MeasureError("no -3 dB crossing below the mid band")
    log_f = np.log10(frequency[index:index + 2])
    share = (level - gain[index]) / (gain[index + 1] - gain[index])
    return float(10 ** (log_f[0] + share * (log_f[1] - log_f[0])))
