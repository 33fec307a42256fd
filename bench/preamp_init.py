import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import wrdata
from measure.step import step_response

RATIOS = (100, 50, 20)
RELEASE_S = 2.01e-3    # init has fallen and the sensor source steps
STOP_S = 2.8e-3
BAND_V = 1e-3


def setting(folder, ratio):
    """Overshoot and settling of the differential output after init falls at one gain setting."""
    vectors = wrdata.read(os.path.join(folder, f"preamp_init_{ratio}.txt"))
    time, vout, init = wrdata.need(vectors, "time", "vout", "v(init)")
    if not (init[0] < 0.5 and init.max() > 2.5 and init[-1] < 0.5):
        raise wrdata.MeasureError(f"preamp_init_{ratio}.txt: init was not raised and released")
    if time[0] > 1e-6:
        raise wrdata.MeasureError(f"preamp_init_{ratio}.txt does not start at power-up")
    step, overshoot, settle = step_response(time, vout, RELEASE_S, STOP_S, BAND_V)
    if not 0.04 < step < 0.06:
        raise wrdata.MeasureError(f"preamp_init_{ratio}.txt: output step {step * 1e3:.3g} mV, not the 50 mV set")
    return overshoot, settle


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = [setting(folder, ratio) for ratio in RATIOS]
    for overshoot, settle in figures:
        wrdata.report("overshoot_pct", overshoot)
        wrdata.report("settle_us", settle * 1e6)


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        print(f"preamp_init: {error}", file=sys.stderr)
        sys.exit(1)
