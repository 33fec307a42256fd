import os
import sys

sys.path.insert(0, os.getcwd())

from measure import wrdata
from measure.legs import ACTIVE, INNER, bias_error_pct, worst_offset_mv

# Earliest opening of the count window: the first ref rise of the channel bench
WINDOW_OPENS_S = 1.0e-3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for setting in (40, 34, 26):
        vectors = wrdata.read(os.path.join(folder, f"leg_settling_{setting}.txt"))
        time, vgs, sa, sb = wrdata.need(vectors, "time", "v(vgs)", "v(xpre.xcore.sa)", "v(xpre.xcore.sb)")
        nodes = {"sa": sa, "sb": sb}
        for side in ("a", "b"):
            for unit in ACTIVE[26]:
                for node in INNER:
                    nodes[f"{side}{unit}.{node}"], = wrdata.need(vectors, f"v(xpre.xcore.xleg{side}{unit}.{node})")
        wrdata.report("vgs_error_pct", bias_error_pct(time, vgs, WINDOW_OPENS_S))
        wrdata.report("leg_offset_mv", worst_offset_mv(time, nodes, setting, WINDOW_OPENS_S))


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        print(f"leg_settling: {error}", file=sys.stderr)
        sys.exit(1)
