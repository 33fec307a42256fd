"""Leg bias and inner leg nodes of the preamplifier when the count window opens."""

import numpy as np

from .wrdata import MeasureError

# Active legs at each gain setting, one instance a side
ACTIVE = {40: ("1",), 34: ("1", "2"), 26: ("1", "2", "3")}
INNER = ("m1", "c", "m2")


def value_at(time, signal, instant):
    """Signal at one instant, interpolated; the instant must lie inside the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("record too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time not increasing")
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(instant, time, signal))


def bias_error_pct(time, vgs, instant):
    """Distance of vgs from its last value at one instant, in % of the last value."""
    final = float(np.asarray(vgs, dtype=float)[-1])
    if not np.isfinite(final) or final <= 0:
        raise MeasureError(f"final vgs {final} is not a positive voltage")
    return abs(value_at(time, vgs, instant) - final) / final * 100


def worst_offset_mv(time, vectors, setting, instant):
    """Largest distance of an active leg's inner node from its summing node, in mV.

    vectors maps 'sa', 'sb' and 'a1.m1' style names (side, unit, node) to
    arrays. Every active leg's three inner nodes must be present.
    """
    if setting not in ACTIVE:
        raise MeasureError(f"no gain setting {setting}")
    worst = 0.0
    for side in ("a", "b"):
        if "s" + side not in vectors:
            raise MeasureError(f"no summing node s{side}")
        summing = value_at(time, vectors["s" + side], instant)
        for unit in ACTIVE[setting]:
            for node in INNER:
                name = f"{side}{unit}.{node}"
                if name not in vectors:
                    raise MeasureError(f"no leg node {name}")
                offset = (value_at(time, vectors[name], instant) - summing) * 1e3
                if abs(offset) > abs(worst):
                    worst = offset
    return abs(worst)

