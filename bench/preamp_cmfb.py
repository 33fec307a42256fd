import os
import sys

sys.path.insert(0, os.getcwd())

from bench.preamp_loop import margin, output_common_mode
from measure import wrdata


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    output_common_mode(folder, "preamp_cmfb")
    wrdata.report("pm_deg", margin(folder, "preamp_cmfb"))


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        print(f"preamp_cmfb: {error}", file=sys.stderr)
        sys.exit(1)
