"""Gain at 40 Hz and high-pass corner of the preamplifier, from transients."""

import numpy as np

from .wrdata import MeasureError

# ngspice finds no reliable operating point for the closed-loop preamplifier,
# so gain and corner are read from transients started at power-up.

def _window(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 3:
        raise MeasureError("transient record too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time not increasing")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal is not finite")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise MeasureError("too few samples in the window")
    return time[inside], signal[inside]


def sine_phasor(time, signal, frequency, start, stop):
    """Complex amplitude P of one tone, signal ~ Re(P exp(j 2 pi f t)), over [start, stop].

    An offset and a linear drift are fitted alongside, so a slow high-pass
    tail does not leak into the tone. The window must hold two periods.
    """
    time, signal = _window(time, signal, start, stop)
    if (stop - start) * frequency < 2:
        raise MeasureError("window shorter than two periods")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time),
                             np.ones_like(time), time - start])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return complex(coefficients[0], -coefficients[1])


def decay_time_constant(time, signal, start, stop):
    """Time constant and initial step of v = v_end + step exp(-(t - start)/tau), over [start, stop].

    For each trial tau the fit is linear, so tau is found by a golden-section
    search on the residual between a fiftieth of the window and fifty windows.
    """
    time, signal = _window(time, signal, start, stop)
    span = stop - start

    def fit(tau):
        basis = np.column_stack([np.ones_like(time), np.exp(-(time - start) / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
        error = float(np.sum((basis @ coefficients - signal) ** 2))
        return error, coefficients

    low, high = np.log(span / 50), np.log(span * 50)
    ratio = (np.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(80):
        if fit(np.exp(a))[0] < fit(np.exp(b))[0]:
            high, b = b, a
            a = high - ratio * (high - low)
        else:
            low, a = a, b
            b = low + ratio * (high - low)
    tau = float(np.exp((low + high) / 2))
    if not span / 40 < tau < span * 40:
        raise MeasureError(f"decay time constant {tau:.3g} s is outside what the window can show")
    error, coefficients = fit(tau)
    step = float(coefficients[1])
    if abs(step) < 1e-6 * np.max(np.abs(signal)) or np.sqrt(error / time.size) > 0.05 * abs(step):
        raise MeasureError("the window holds no exponential decay")
    return tau, step


def gain_error_from_tone(input_phasor, output_phasor, ratio):
    """Distance in dB of |output/input| from the capacitor ratio, always positive."""
    if input_phasor == 0:
        raise MeasureError("input tone is zero")
    return abs(20 * np.log10(abs(output_phasor / input_phasor)) - 20 * np.log10(ratio))


def corner_from_decay(tau):
    """Corner of a first-order high-pass from its step-response time constant."""
    if not tau > 0:
        raise MeasureError("time constant is not positive")
    return 1 / (2 * np.pi * tau)
