import os
import sys

sys.path.insert(0, os.getcwd())

from bench.preamp_loop import margin
from measure import wrdata


def main():
    wrdata.report("pm_deg", margin(os.environ.get("SIGNOFF_DIR", "."), "preamp_cmfb"))


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        print(f"preamp_cmfb: {error}", file=sys.stderr)
        sys.exit(1)
