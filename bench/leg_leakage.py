import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import wrdata
from measure.operating_point import start_deck

# An operating point whose outputs left the middle of the supply did not converge
COMMON_MODE_SHARE = (0.3, 0.7)


def operating_point(folder, setting):
    vectors = wrdata.read(os.path.join(folder, f"leg_leakage_{setting}.txt"))
    leak_a, leak_b, outcm = (float(vector[-1]) for vector in wrdata.need(vectors, "leak_a", "leak_b", "outcm"))
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not COMMON_MODE_SHARE[0] * supply < outcm < COMMON_MODE_SHARE[1] * supply:
        raise wrdata.MeasureError(f"{setting}: output common mode {outcm:.3f} V at a supply of {supply} V")
    return leak_a, leak_b


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for setting in (40, 34, 26):
        for leak in operating_point(folder, setting):
            wrdata.report("leak_fa", abs(leak) * 1e15)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["start"]:
            start_deck(*sys.argv[2:5])
        else:
            main()
    except (wrdata.MeasureError, TypeError) as error:
        print(f"leg_leakage: {error}", file=sys.stderr)
        sys.exit(1)
