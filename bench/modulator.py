import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from measure import modulator, wrdata


INPUTS = 7
GUARD_S = 1e-6  # vint and the decisions are read this long before each clk rising edge
SUPPLY_WINDOW_S = (140e-3, 150e-3)
SUPPLIES = (
    ("idd_phase_ua", "charge_phase"),
    ("idd_integrator_ua", "charge_integrator"),
    ("idd_comparator_ua", "charge_comparator"),
)


def check_sampling(time, clock, guard=GUARD_S):
    """Fail unless every read instant lies between two samples taken before its clk edge.

    vint now moves within 100 ns of the edge, so a sample after the edge would leak the
    next transfer into the value read (a 5 us linearized grid read a pulse step of 0.175 V
    for 0.331 V).
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    low = np.min(clock)
    swing = np.max(clock) - low
    if swing < 0.5:
        raise wrdata.MeasureError("no clock swing")
    instants = modulator.rising_edges(time, clock, low + 0.5 * swing) - guard
    instants = instants[instants > time[0]]
    after = np.searchsorted(time, instants, side="left")
    late = clock[after] > low + 0.1 * swing
    if np.any(late):
        first = instants[np.argmax(late)]
        raise wrdata.MeasureError(f"no sample between {first * 1e3:.4f} ms and its clk edge; write the raw time points")


def supply_current(time, charge, start, stop):
    """Mean current over [start, stop] from the integrated supply charge."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise wrdata.MeasureError(f"supply window {start:.4g} to {stop:.4g} s lies outside the run")
    return float((np.interp(stop, time, charge) - np.interp(start, time, charge)) / (stop - start))


def main():
    parser = argparse.ArgumentParser()
    # the deck holds each input for periods + 3 clock periods
    parser.add_argument("--periods", type=int, default=40)
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vectors = wrdata.read(os.path.join(folder, "modulator.txt"))
        time, clock, up, down, vint, vdiff = wrdata.need(vectors, "time", "clk", "up", "down", "vint", "vdiff")
        charges = wrdata.need(vectors, *(charge for _, charge in SUPPLIES))
        check_sampling(time, clock)
        result = modulator.linearity(time, clock, up, down, vint, vdiff, periods=args.periods, windows=INPUTS)
        currents = [supply_current(time, charge, *SUPPLY_WINDOW_S) for charge in charges]

        for level, count, corrected in zip(result["inputs"], result["counts"], result["corrected"]):
            print(f"# input {level * 1e3:8.2f} mV  count {count:4d}  corrected {corrected:8.3f}")
        wrdata.report("inl_pct", result["inl_pct"])
        wrdata.report("pulse_step_v", result["step_v"])
        wrdata.report("fullscale_v", result["fullscale_v"])
        for (name, _), current in zip(SUPPLIES, currents):
            wrdata.report(name, current * 1e6)
    except wrdata.MeasureError as error:
        print(f"modulator: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
