"""Pulse-density linearity of the three-level modulator from its transient outputs."""

import numpy as np

from .wrdata import MeasureError


def rising_edges(time, clock, threshold):
    """Times at which the clock rises through threshold, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    above = clock > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


def counted_windows(time, clock, up, down, vint, vdiff, periods=40, skip=2, guard=1e-6):
    """Split the run into windows of constant input and count each as the counter would.

    up, down, vint and vdiff are read guard seconds before each clk rising edge. A window
    starts skip edges after the input changed, counts up - down at periods edges and reads
    vint at its first edge and at the edge after its last.
    Returns (inputs, counts, vint_start, vint_end, decisions, vint_steps).
    """
    arrays = [np.asarray(item, dtype=float) for item in (time, clock, up, down, vint, vdiff)]
    if len({item.size for item in arrays}) != 1:
        raise MeasureError("modulator vectors differ in length")
    time, clock, up, down, vint, vdiff = arrays
    if time.size < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("modulator run too short or time not increasing")

    high = np.max(clock)
    low = np.min(clock)
    if high - low < 0.5:
        raise MeasureError("no clock swing")
    threshold = 0.5 * (high + low)
    edges = rising_edges(time, clock, threshold)
    instants = edges - guard
    instants = instants[instants > time[0]]
    if instants.size < periods + skip + 1:
        raise MeasureError(f"only {instants.size} clock edges")

    decision = (np.interp(instants, time, up) > threshold).astype(int) \
        - (np.interp(instants, time, down) > threshold).astype(int)
    if np.any((np.interp(instants, time, up) > threshold) & (np.interp(instants, time, down) > threshold)):
        raise MeasureError("up and down asserted together")
    held = np.interp(instants, time, vint)
    level = np.interp(instants, time, vdiff)

    tolerance = 1e-6 + 1e-4 * np.max(np.abs(level))
    breaks = np.nonzero(np.abs(np.diff(level)) > tolerance)[0] + 1
    segments = np.split(np.arange(level.size), breaks)

    inputs, counts, starts, ends, decisions, steps = [], [], [], [], [], []
    for segment in segments:
        if segment.size < skip + periods + 1:
            continue
        chosen = segment[skip:skip + periods + 1]
        inputs.append(level[chosen[0]])
        counts.append(int(np.sum(decision[chosen[:-1]])))
        starts.append(held[chosen[0]])
        ends.append(held[chosen[-1]])
        decisions.append(decision[chosen[:-1]])
        steps.append(np.diff(held[chosen]))
    if len(inputs) < 3:
        raise MeasureError(f"{len(inputs)} complete windows, need at least 3")
    return (np.array(inputs), np.array(counts), np.array(starts), np.array(ends),
            decisions, steps)


def pulse_step(decisions, vint_steps):
    """Pulse step in volts, from vint's move each clock against the held decision.

    Each window has its own input, so the fit removes a mean per window and shares one slope.
    """
    covariance = 0.0
    variance = 0.0
    for decision, step in zip(decisions, vint_steps):
        decision = decision - np.mean(decision)
        covariance += np.sum(decision * (step - np.mean(step)))
        variance += np.sum(decision * decision)
    if variance == 0:
        raise MeasureError("no pulses, so no pulse step")
    step = -covariance / variance
    if step <= 0:
        raise MeasureError(f"pulse step {step:.3g} V is not positive (loop polarity)")
    return step


def linearity(time, clock, up, down, vint, vdiff, periods=40, skip=2, windows=None):
    """INL in % of the pulse limit, pulse step (V) and full scale (V differential).

    windows, when given, is the number of static inputs the run must hold in full.
    """
    inputs, counts, starts, ends, decisions, steps = counted_windows(
        time, clock, up, down, vint, vdiff, periods, skip)
    if windows is not None and inputs.size != windows:
        raise MeasureError(f"{inputs.size} complete windows of {periods} periods, expected {windows}")
    step = pulse_step(decisions, steps)
    corrected = counts + (ends - starts) / step
    slope, offset = np.polyfit(inputs, corrected, 1)
    if slope <= 0:
        raise MeasureError("count falls with input (sign slip)")
    residue = corrected - (slope * inputs + offset)
    return {
        "inl_pct": float(100.0 * np.max(np.abs(residue)) / periods),
        "step_v": float(step),
        "fullscale_v": float(periods / slope),
        "inputs": inputs,
        "counts": counts,
        "corrected": corrected,
    }
