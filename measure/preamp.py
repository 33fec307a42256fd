"""Gain at 40 Hz and high-pass corner of the preamplifier, from AC runs."""

import numpy as np

from .wrdata import MeasureError


def _response(vin, vout):
    vin = np.asarray(vin, dtype=complex).ravel()
    vout = np.asarray(vout, dtype=complex).ravel()
    if vin.size != vout.size or vin.size == 0:
        raise MeasureError("input and output runs differ in length")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("response is not finite")
    if np.any(vin == 0):
        raise MeasureError("input is zero")
    return vout / vin


def gain_error_db(vin, vout, ratio):
    """Distance in dB of |vout/vin| from the capacitor ratio, at one frequency; always positive."""
    response = _response(vin, vout)
    if response.size != 1:
        raise MeasureError(f"gain needs one frequency, got {response.size}")
    if not ratio > 0:
        raise MeasureError("capacitor ratio is not positive")
    return float(abs(20 * np.log10(abs(response[0])) - 20 * np.log10(ratio)))


def highpass_corner_hz(frequency, vin, vout):
    """Frequency below the passband where |vout/vin| has fallen 3 dB from its peak.

    The peak must lie inside the sweep, and the sweep must reach below the
    corner; the crossing is interpolated on log scales.
    """
    frequency = np.asarray(frequency, dtype=float).ravel()
    magnitude = np.abs(_response(vin, vout))
    if frequency.size != magnitude.size or frequency.size < 5:
        raise MeasureError("sweep too short")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency not increasing")
    peak = int(np.argmax(magnitude))
    if peak in (0, frequency.size - 1):
        raise MeasureError(f"the response peaks at the sweep's end ({frequency[peak]:.3g} Hz), so it shows no passband")
    level = magnitude[peak] / np.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    if below.size == 0:
        raise MeasureError(f"the response never falls 3 dB below {frequency[peak]:.3g} Hz")
    index = below[-1]
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    share = (np.log10(level) - log_m[0]) / (log_m[1] - log_m[0])
    return float(10 ** (log_f[0] + share * (log_f[1] - log_f[0])))
