"""Start-up of the bias block: settling of the sensor currents."""

import numpy as np

from .wrdata import MeasureError

SENSOR_RANGE = (8e-6, 12e-6)


def settle_time(time, current, tolerance=0.01, tail=0.2):
    """Time after which one current stays within tolerance of its final value.

    The final value is the last sample. The crossing into the band is
    interpolated between the last sample outside it and the next one. The
    current must have stayed in the band over the last share `tail` of the
    record, or the record is too short to know its final value.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 3 or time.size != current.size:
        raise MeasureError("record too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time not increasing")
    if not np.all(np.isfinite(current)):
        raise MeasureError("current is not finite")

    final = current[-1]
    band = tolerance * abs(final)
    error = np.abs(current - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return float(time[0])

    last = outside[-1]
    before, after = error[last], error[last + 1]
    share = (before - band) / (before - after)
    settled = time[last] + share * (time[last + 1] - time[last])
    if settled > time[-1] - tail * (time[-1] - time[0]):
        raise MeasureError(f"current still moving at {settled:.4g} s, too near the end of the record")
    return float(settled)


def sensor_settle_time(time, currents, start=0.0, tolerance=0.01, valid=SENSOR_RANGE):
    """Settling time of the slowest sensor current, from the start of the supply ramp.

    Every final current must lie within `valid`, so that a reference that
    never started (or runs far off) gives no figure.
    """
    if not currents:
        raise MeasureError("no sensor current")
    low, high = valid
    slowest = None
    for current in currents:
        final = float(np.asarray(current, dtype=float)[-1])
        if not low <= final <= high:
            raise MeasureError(f"final sensor current {final * 1e6:.3g} uA outside {low * 1e6:.3g} to {high * 1e6:.3g} uA")
        settled = settle_time(time, current, tolerance)
        slowest = settled if slowest is None else max(slowest, settled)
    return slowest - start


def final_current_shift(time, currents, references, stop):
    """Largest relative change of the final currents against those of a reference run.

    The record must reach `stop`. ngspice writes the points it had before a
    "timestep too small", so a stopped run would otherwise still give a figure.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 3 or time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"run stopped at {time[-1] if time.size else 0:.4g} s, before {stop:.4g} s")
    if len(currents) != len(references) or not currents:
        raise MeasureError("currents and references do not pair up")
    shift = 0.0
    for current, reference in zip(currents, references):
        final = float(np.asarray(current, dtype=float)[-1])
        if not np.isfinite(final) or reference == 0:
            raise MeasureError("final current is not finite")
        shift = max(shift, abs(final - reference) / abs(reference))
    return shift
