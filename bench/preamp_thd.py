import os
import sys

sys.path.insert(0, os.getcwd())

from measure import wrdata
from measure.thd import harmonic_amplitudes, thd_pct


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vectors = wrdata.read(os.path.join(folder, "preamp_thd.txt"))
    time, vout = wrdata.need(vectors, "time", "vout")
    distortion = thd_pct(time, vout)
    swing = 2 * harmonic_amplitudes(time, vout)[0]

    wrdata.report("thd_pct", distortion)
    wrdata.report("swing_mvpp", swing * 1e3)


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        print(f"preamp_thd: {error}", file=sys.stderr)
        sys.exit(1)
