import os
import sys

sys.path.insert(0, os.getcwd())

from measure import loop, wrdata


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vectors = wrdata.read(os.path.join(folder, "integrator_loop.txt"), complex_names=("v1", "i1", "v2", "i2"))
        frequency, v1, i1, v2, i2 = wrdata.need(vectors, "frequency", "v1", "i1", "v2", "i2")
        gain = loop.tian_loop_gain(v1, i1, v2, i2)
        margin, crossing = loop.phase_margin_deg(frequency.real, gain)
        wrdata.report("pm_deg", margin)
        wrdata.report("crossing_mhz", crossing / 1e6)
    except wrdata.MeasureError as error:
        print(f"integrator_loop: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
