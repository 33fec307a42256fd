import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.preamp_loop import output_common_mode
from measure import operating_point, wrdata
from measure.preamp import gain_error_db, highpass_corner_hz

RATIOS = (100, 50, 20)
COMPLEX = ("vin", "vout")


def setting(folder, ratio):
    """Gain error at 40 Hz and high-pass corner of one gain setting."""
    name = f"preamp_ac_{ratio}"
    output_common_mode(folder, name)
    operating_point.check_draw(os.path.join(folder, f"{name}_draw.txt"), mismatch=mismatch_run())

    tone = wrdata.read(os.path.join(folder, f"{name}_40.txt"), complex_names=COMPLEX)
    frequency, vin, vout = wrdata.need(tone, "frequency", *COMPLEX)
    if frequency.size != 1 or abs(frequency[0].real - 40) > 1e-6:
        raise wrdata.MeasureError(f"{name}_40.txt is not one point at 40 Hz")
    error = gain_error_db(vin, vout, ratio)

    sweep = wrdata.read(os.path.join(folder, f"{name}.txt"), complex_names=COMPLEX)
    frequency, vin, vout = wrdata.need(sweep, "frequency", *COMPLEX)
    return error, highpass_corner_hz(frequency.real, vin, vout)


def mismatch_run():
    return os.environ.get("SIGNOFF_SEED", "") not in ("", "0", "None")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = [setting(folder, ratio) for ratio in RATIOS]
    for error, corner in figures:
        wrdata.report("gain_error_db", error)
        wrdata.report("fc_hz", corner)


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        print(f"preamp_ac: {error}", file=sys.stderr)
        sys.exit(1)
