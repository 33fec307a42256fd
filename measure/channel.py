"""Count, valid time and supply current of the whole-channel transient."""

import numpy as np

from .wrdata import MeasureError

COUNT_BITS = 16
WINDOW_S = 0.2        # two reference periods
SAMPLE_DELAY_S = 1e-3  # read count this long after valid, away from any edge


def first_rise(time, voltage, threshold):
    """Time of the first crossing of voltage upward through threshold."""
    above = np.nonzero(voltage > threshold)[0]
    if above.size == 0:
        raise MeasureError("signal never rises")
    index = above[0]
    if index == 0:
        raise MeasureError("signal is high from the start")
    share = (threshold - voltage[index - 1]) / (voltage[index] - voltage[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def value_at(time, voltage, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.6g} s lies outside the run")
    return float(np.interp(instant, time, voltage))


def decode_count(levels, high):
    """Signed count from its bit voltages, most significant first."""
    if len(levels) != COUNT_BITS:
        raise MeasureError(f"{len(levels)} count bits, expected {COUNT_BITS}")
    word = 0
    for level in levels:
        share = level / high
        if 0.2 < share < 0.8:
            raise MeasureError(f"count bit at {level:.3g} V is neither 0 nor 1")
        word = (word << 1) | int(share >= 0.8)
    if word >= 1 << (COUNT_BITS - 1):
        word -= 1 << COUNT_BITS
    return word


def average_current(time, charge, start, stop):
    """Mean current over [start, stop] from the integrated charge."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    return (value_at(time, charge, stop) - value_at(time, charge, start)) / (stop - start)


def measure(vectors, dvdd):
    """count, valid_ms and idd_ua from the channel bench's vectors."""
    time = vectors["time"]
    valid_at = first_rise(time, vectors["valid"], 0.5 * dvdd)
    sample = valid_at + SAMPLE_DELAY_S
    levels = [value_at(time, vectors[f"c{bit}"], sample) for bit in range(COUNT_BITS - 1, -1, -1)]
    count = decode_count(levels, dvdd)

    start = valid_at - WINDOW_S
    supply = sum(average_current(time, vectors[name], start, valid_at)
                 for name in ("charge_avdd", "charge_dvdd"))
    sensors = sum(average_current(time, vectors[name], start, valid_at)
                  for name in ("charge_sense_a", "charge_sense_b"))
    return {"count": count, "valid_ms": valid_at * 1e3, "idd_ua": (supply - sensors) * 1e6}
