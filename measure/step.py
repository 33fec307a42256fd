"""Overshoot and settling of a step in a transient record."""

import numpy as np

from .wrdata import MeasureError


def step_response(time, signal, start, stop, band):
    """Step, overshoot in percent of the step, and settling time of signal after start.

    The level before the step is the last sample at or before start, and the
    final level is the mean over the last tenth of [start, stop]. Overshoot is
    the largest excursion past the final level in the step's direction. The
    settling time is measured from start to the last crossing into final +/-
    band, and the record must have settled well before stop.
    """
    time = np.asarray(time, dtype=float).ravel()
    signal = np.asarray(signal, dtype=float).ravel()
    if time.size != signal.size or time.size < 20:
        raise MeasureError("step record too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time not increasing")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("step record is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    if not band > 0:
        raise MeasureError("settling band is not positive")

    before = signal[np.searchsorted(time, start, side="right") - 1]
    after = (time > start) & (time <= stop)
    tail = after & (time >= stop - (stop - start) / 10)
    if np.count_nonzero(after) < 20 or np.count_nonzero(tail) < 3:
        raise MeasureError("too few samples after the step")
    final = float(np.mean(signal[tail]))
    step = final - before
    if abs(step) < 5 * band:
        raise MeasureError(f"step of {step * 1e3:.3g} mV is too small against the {band * 1e3:.3g} mV band")

    excursion = (signal[after] - final) * np.sign(step)
    overshoot = max(float(np.max(excursion)), 0.0) / abs(step) * 100
    moment, error = time[after], np.abs(signal[after] - final)
    outside = np.nonzero(error > band)[0]
    settle = 0.0
    if outside.size:
        last = outside[-1]
        share = (error[last] - band) / (error[last] - error[last + 1]) if last + 1 < error.size else 0.0
        settle = float(moment[last] + share * (moment[min(last + 1, error.size - 1)] - moment[last]) - start)
    if settle > 0.8 * (stop - start):
        raise MeasureError(f"the step has not settled within {band * 1e3:.3g} mV by {stop:.4g} s")
    return float(step), overshoot, settle
