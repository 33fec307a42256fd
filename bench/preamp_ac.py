import os
import sys

sys.path.insert(0, os.getcwd())

from measure import wrdata
from measure.preamp import gain_error_db, highpass_corner_hz

# Mid band is the gain at 40 Hz, where the gain error is also read
SETTINGS = (("preamp_ac_100.txt", 100), ("preamp_ac_50.txt", 50), ("preamp_ac_20.txt", 20))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = []
    for name, ratio in SETTINGS:
        vectors = wrdata.read(os.path.join(folder, name), complex_names=("vin", "vout"))
        frequency, vin, vout = wrdata.need(vectors, "frequency", "vin", "vout")
        figures.append(("gain_error_db", gain_error_db(frequency, vin, vout, ratio)))
        figures.append(("fc_hz", highpass_corner_hz(frequency, vout / vin)))

    for name, value in figures:
        wrdata.report(name, value)


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        print(f"preamp_ac: {error}", file=sys.stderr)
        sys.exit(1)
