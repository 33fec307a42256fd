"""Harmonic distortion of a settling sine record."""

import numpy as np

from .wrdata import MeasureError

FUNDAMENTAL_HZ = 10.0


def _design(elapsed, tau, omega, harmonics):
    columns = [np.ones_like(elapsed), np.exp(-elapsed / tau)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * omega * elapsed), np.sin(order * omega * elapsed)]
    return np.column_stack(columns)


def _fit(elapsed, signal, root_weight, tau, omega, harmonics):
    design = _design(elapsed, tau, omega, harmonics) * root_weight[:, None]
    target = signal * root_weight
    solution, _, _, _ = np.linalg.lstsq(design, target, rcond=None)
    residual = target - design @ solution
    return float(residual @ residual), solution


def harmonic_amplitudes(time, signal, fundamental=FUNDAMENTAL_HZ, periods=4, harmonics=9):
    """Amplitudes of harmonics 1 to `harmonics` over the last `periods` periods.

    The record is fitted by weighted least squares with an offset, one
    decaying exponential (the high-pass settling) and the harmonic series.
    The time constant is searched on a log grid, then refined by golden
    section. Samples are weighted by their share of time, because the
    simulator's steps are uneven.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 3 or time.size != signal.size:
        raise MeasureError("record too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time not increasing")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("record holds nan or inf")
    span = periods / fundamental
    if time[-1] - time[0] < span * (1 - 1e-6):
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")

    keep = time >= time[-1] - span - 1e-12
    elapsed = time[keep] - time[keep][0]
    values = signal[keep]
    if elapsed.size < 8 * harmonics * periods:
        raise MeasureError(f"{elapsed.size} samples in {periods} periods, too few for {harmonics} harmonics")
    steps = np.diff(elapsed)
    weight = np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2
    root_weight = np.sqrt(weight / weight.sum())
    omega = 2 * np.pi * fundamental

    def cost(log_tau):
        return _fit(elapsed, values, root_weight, 10 ** log_tau, omega, harmonics)[0]

    period = 1 / fundamental
    grid = np.linspace(np.log10(0.1 * period), np.log10(300 * period), 61)
    costs = [cost(point) for point in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    _, solution = _fit(elapsed, values, root_weight, 10 ** ((low + high) / 2), omega, harmonics)
    return np.hypot(solution[2::2], solution[3::2])


def thd_pct(time, signal, fundamental=FUNDAMENTAL_HZ, periods=4, harmonics=9):
    """100 * rms sum of harmonics 2 to `harmonics` over the fundamental."""
    amplitudes = harmonic_amplitudes(time, signal, fundamental, periods, harmonics)
    if amplitudes[0] <= 1e-9 * max(np.max(np.abs(signal)), 1e-30):
        raise MeasureError("no fundamental in the record")
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])
