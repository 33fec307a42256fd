"""Phase margin from a broken-loop response."""

import numpy as np

from .wrdata import MeasureError


def phase_margin_deg(frequency, loop_gain):
    """Phase margin at the first unity crossing of the loop gain T(f).

    The loop gain is the return ratio of a negative-feedback loop, so its
    phase at the first frequency is a lag of 0 to 160 degrees (0 below the
    dominant pole, near 90 above it) and the margin is 180 degrees plus the
    phase at crossing. Positive feedback starts near +90 or 180 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or frequency.size != loop_gain.size:
        raise MeasureError("loop response too short")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency not increasing")

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above 1")
    start = np.degrees(np.angle(loop_gain[0]))
    if not -160.0 <= start <= 10.0:
        raise MeasureError(f"loop gain phase {start:.0f} degrees at {frequency[0]:.3g} Hz is not a lag "
                           "(positive feedback or a sign slip)")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below 1")

    index = below[0]
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    share = log_m[0] / (log_m[0] - log_m[1])
    crossing = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))

    phase = np.unwrap(np.angle(loop_gain[:index + 1]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    margin = 180.0 + np.degrees(phase_at)
    if not -180.0 < margin <= 180.0:
        raise MeasureError(f"phase margin {margin:.1f} degrees is outside -180 to 180, so the loop or its probe is wrong")
    return float(margin), float(crossing)


def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Loop gain from the two AC runs of a Tian probe.

    The probe breaks the loop between a driving node and the node x that it
    loads: a zero-volt source "Vprobe x driver" and a zero-amp source
    "Iprobe 0 x". The voltage run sets Vprobe ac 1 with Iprobe at 0, the
    current run sets Iprobe ac 1 with Vprobe at 0. Each run gives v(x) and
    i(Vprobe). The result is the return ratio T, positive at low frequency
    for a negative-feedback loop.
    """
    v1 = np.asarray(v_voltage_run, dtype=complex)
    i1 = np.asarray(i_voltage_run, dtype=complex)
    v2 = np.asarray(v_current_run, dtype=complex)
    i2 = np.asarray(i_current_run, dtype=complex)
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))
