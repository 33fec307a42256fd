import os
import sys

sys.path.insert(0, os.getcwd())

from measure import channel, wrdata

NAMES = ["charge_avdd", "charge_dvdd", "charge_sense_a", "charge_sense_b", "valid"] + [f"c{bit}" for bit in range(16)]

try:
    vectors = wrdata.read(os.path.join(os.environ["SIGNOFF_DIR"], "channel.txt"))
    wrdata.need(vectors, "time", *NAMES)
    figures = channel.measure(vectors, float(os.environ["SIGNOFF_DVDD"]))
except (wrdata.MeasureError, KeyError, ValueError) as error:
    print(f"channel: {error}", file=sys.stderr)
    sys.exit(1)

for name in ("count", "idd_ua", "valid_ms"):
    wrdata.report(name, figures[name])
