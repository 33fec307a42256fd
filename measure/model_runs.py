"""Channel model parameters from the block reruns of the channel bench."""

import math

import numpy as np

from .wrdata import MeasureError

STEP_AT_S = 1e-3         # the sensor step of the preamp rerun, as the channel's first ref rise
HALF_PERIOD_S = 50e-3    # half a reference period
FIRST_SAMPLE_S = 0.25e-3  # the modulator first samples the stepped output a quarter period later
GUARD_S = 1e-6


def _level(time, vector, start, stop):
    """Mean of vector over [start, stop]."""
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"no samples between {start * 1e3:.4g} and {stop * 1e3:.4g} ms")
    return float(np.mean(vector[chosen]))


def high_pass_response(tau, lag, after):
    """Step response of a high-pass whose legs return the charge with a first-order lag."""
    if lag == 0:
        return np.exp(-after / tau)
    system = np.array([[0.0, -1.0], [1 / (tau * lag), -1 / lag]])
    values, vectors = np.linalg.eig(system)
    weights = np.linalg.solve(vectors, [1.0, 0.0])
    return np.real((vectors[0] * weights) @ np.exp(np.outer(values, after)))


def _golden(cost, low, high, rounds=60):
    """Minimum of a one-dimensional cost on [low, high] by golden section, in log scale."""
    ratio = (math.sqrt(5) - 1) / 2
    low, high = math.log(low), math.log(high)
    for _ in range(rounds):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if cost(math.exp(left)) < cost(math.exp(right)):
            high = right
        else:
            low = left
    return math.exp(0.5 * (low + high))


def fit_high_pass(after, response):
    """Amplitude, time constant and leg lag that fit response, least squares."""
    def residue(tau, lag):
        shape = high_pass_response(tau, lag, after)
        amplitude = np.dot(shape, response) / np.dot(shape, shape)
        return float(np.sum((response - amplitude * shape) ** 2)), amplitude

    def best_tau(lag):
        return _golden(lambda tau: residue(tau, lag)[0], 5e-3, 50.0)

    lags = [0.0] + list(np.geomspace(0.1e-3, 30e-3, 25))
    errors = [residue(best_tau(lag), lag)[0] for lag in lags]
    index = int(np.argmin(errors))
    lag = lags[index]
    if index > 0:
        low = lags[max(index - 1, 1)] if index > 1 else 0.05e-3
        high = lags[min(index + 1, len(lags) - 1)]
        lag = _golden(lambda value: residue(best_tau(value), value)[0], low, high, rounds=30)
        if residue(best_tau(0.0), 0.0)[0] <= residue(best_tau(lag), lag)[0]:
            lag = 0.0
    tau = best_tau(lag)
    error, amplitude = residue(tau, lag)
    return amplitude, tau, lag, math.sqrt(error / after.size)


def preamp_step(stepped, still):
    """Sensor currents, gain, high-pass corner, leg lag and rest level from the two preamp reruns.

    stepped and still are the runs with and without the channel's sensor step at
    STEP_AT_S; the difference of their outputs is the step response. It is fitted over
    the half period from the modulator's first sample on by a high-pass whose legs
    return the charge with a first-order lag, because the legs' inner nodes hold
    their return back for the first milliseconds.
    """
    names = ("time", "input", "output", "isens_a", "isens_b")
    for run in (stepped, still):
        missing = [name for name in names if name not in run]
        if missing:
            raise MeasureError(f"preamp rerun lacks {missing[0]}")
    time = stepped["time"]
    if still["time"].shape != time.shape or np.max(np.abs(still["time"] - time)) > 1e-9:
        raise MeasureError("the two preamp reruns are on different time grids")
    end = STEP_AT_S + HALF_PERIOD_S
    if time[-1] < end - 1e-6:
        raise MeasureError(f"preamp rerun ends at {time[-1] * 1e3:.4g} ms, before the half period")

    step_in = stepped["input"] - still["input"]
    step_out = stepped["output"] - still["output"]
    input_step = _level(time, step_in, STEP_AT_S + 0.2e-3, end)
    if abs(input_step) < 1e-6:
        raise MeasureError(f"sensor step of {input_step * 1e3:.4g} mV, too small to read")

    chosen = (time >= STEP_AT_S + FIRST_SAMPLE_S) & (time <= end)
    after = time[chosen] - STEP_AT_S
    amplitude, tau, lag, rms = fit_high_pass(after, step_out[chosen])
    gain = amplitude / input_step
    if gain <= 0:
        raise MeasureError(f"preamp gain {gain:.4g} is not positive (output sign)")
    if tau > 40.0:
        raise MeasureError("the step response does not decay, no high-pass")
    if rms > 0.01 * abs(amplitude):
        raise MeasureError(f"the step response departs from a high-pass by {rms / abs(amplitude):.2%} rms")

    isens_a = _level(time, still["isens_a"], STEP_AT_S - 0.5e-3, STEP_AT_S)
    isens_b = _level(time, still["isens_b"], STEP_AT_S - 0.5e-3, STEP_AT_S)
    for name, current in (("isens_a", isens_a), ("isens_b", isens_b)):
        if not 1e-6 < current < 100e-6:
            raise MeasureError(f"{name} is {current * 1e6:.4g} uA, the bias block is not running")
    offset = _level(time, still["output"], STEP_AT_S, end)
    return {
        "isens_a": isens_a,
        "isens_b": isens_b,
        "preamp_gain": float(gain),
        "highpass_hz": 1 / (2 * math.pi * tau),
        "leg_lag": float(lag),
        "preamp_offset": offset,
        "input_step": input_step,
        "fit_rms": rms,
    }


INIT_READ_S = 0.1e-3     # the init-release level is read over the last 0.1 ms before the step


def init_offset(run):
    """Differential preamp output settled after the init release, with the integrator sampling it.

    run is the rerun of the channel's first millisecond with the preamp loaded by
    the integrator's Cs; its output is read over the 0.1 ms before the channel's
    sensor step at STEP_AT_S.
    """
    if "time" not in run or "output" not in run:
        raise MeasureError("init rerun lacks time or output")
    time = run["time"]
    if time[-1] < STEP_AT_S - GUARD_S:
        raise MeasureError(f"init rerun ends at {time[-1] * 1e3:.4g} ms, before the sensor step")
    return _level(time, run["output"], STEP_AT_S - INIT_READ_S, STEP_AT_S - GUARD_S)


def crossings(time, clock, rising=True):
    """Times at which clock passes its mid level, upward or downward."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    low, high = np.min(clock), np.max(clock)
    if high - low < 0.5:
        raise MeasureError("no clock swing")
    above = clock > 0.5 * (low + high)
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    middle = 0.5 * (low + high)
    share = (middle - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


def _decisions(time, up, down, instants, high):
    """up - down at each instant; both asserted is an error."""
    upper = np.interp(instants, time, up) > 0.5 * high
    lower = np.interp(instants, time, down) > 0.5 * high
    if np.any(upper & lower):
        raise MeasureError("up and down asserted together")
    return upper.astype(int) - lower.astype(int)


def modulator_steps(vectors, leak, skip=2):
    """Input gain (vint step per volt of input) and pulse step from the modulator rerun.

    vint, the decision and the input are read GUARD_S before each clk rising edge,
    and the move of vint over the next p2 is fitted as input_gain * input minus
    pulse_step * decision, after the leak of the residue against vcm is removed.
    """
    names = ("time", "clk", "up", "down", "vint", "vcm", "vdiff")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"modulator rerun lacks {missing[0]}")
    time = vectors["time"]
    edges = crossings(time, vectors["clk"]) - GUARD_S
    edges = edges[edges > time[0]][skip:]
    if edges.size < 6:
        raise MeasureError(f"only {edges.size} clock periods in the modulator rerun")
    high = float(np.max(vectors["clk"]))
    decision = _decisions(time, vectors["up"], vectors["down"], edges, high)
    residue = np.interp(edges, time, vectors["vint"] - vectors["vcm"])
    level = np.interp(edges, time, vectors["vdiff"])
    if np.ptp(level) > 1e-3 * max(abs(np.mean(level)), 1e-3):
        raise MeasureError("modulator input is not static")
    if np.all(decision == decision[0]):
        raise MeasureError("the decision never changes, so the pulse step can't be told from the input")
    moves = np.diff(residue) + leak * residue[:-1]
    design = np.column_stack([np.ones(moves.size), -decision[:-1]])
    (constant, pulse), *_ = np.linalg.lstsq(design, moves, rcond=None)
    input_level = float(np.mean(level))
    if abs(input_level) < 1e-3:
        raise MeasureError("modulator input too small to give the input gain")
    input_gain = constant / input_level
    if pulse <= 0:
        raise MeasureError(f"pulse step {pulse:.4g} V is not positive (loop polarity)")
    if input_gain <= 0:
        raise MeasureError(f"input gain {input_gain:.4g} is not positive (input polarity)")
    return {"input_gain": float(input_gain), "pulse_step": float(pulse)}


def comparator_trips(vectors):
    """Upper and lower trip points against vcm from the comparator staircase, and their bands.

    The decision latched as p2 falls is read GUARD_S before the next p2 rise, with the
    level that it saw. Where the decisions are not monotonic in the level, the trip point
    is the middle of the band between the first level that fires and the last one that
    does not, and the band is its width.
    """
    names = ("time", "p2", "up", "down", "vint", "vcm")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"comparator rerun lacks {missing[0]}")
    time = vectors["time"]
    instants = crossings(time, vectors["p2"]) - GUARD_S
    instants = instants[instants > time[0]]
    high = float(np.max(vectors["p2"]))
    decision = _decisions(time, vectors["up"], vectors["down"], instants, high)
    level = np.interp(instants, time, vectors["vint"] - vectors["vcm"])

    trips = {}
    for name, sign, side in (("threshold_up", 1, level > 0), ("threshold_down", -1, level < 0)):
        chosen = side & (np.abs(level) > 0.05)
        if np.count_nonzero(chosen) < 4:
            raise MeasureError(f"too few staircase levels for {name}")
        levels = sign * level[chosen]
        fired = decision[chosen] == sign
        if not fired.any() or fired.all():
            raise MeasureError(f"{name} lies outside the staircase")
        lowest_fired = np.min(levels[fired])
        highest_quiet = np.max(levels[~fired])
        if lowest_fired == np.min(levels) or highest_quiet == np.max(levels):
            raise MeasureError(f"{name}: the decisions are mixed up to the end of the staircase")
        trips[name] = float(sign * 0.5 * (lowest_fired + highest_quiet))
        trips[name.replace("threshold", "band")] = float(max(0.0, highest_quiet - lowest_fired))
    return trips


def ota_gain(vectors, span=0.3):
    """DC gain of the OTA from its sweep, over vcm +/- span at the output."""
    names = ("vsum", "vint", "vcm")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"OTA rerun lacks {missing[0]}")
    middle = float(np.mean(vectors["vcm"]))
    chosen = np.abs(vectors["vint"] - middle) < span
    if np.count_nonzero(chosen) < 5:
        raise MeasureError("too few sweep points inside the output span")
    slope = np.polyfit(vectors["vsum"][chosen], vectors["vint"][chosen], 1)[0]
    # the sweep drives the inverting input
    if slope >= 0:
        raise MeasureError("OTA output rises with its inverting input")
    return float(-slope)
