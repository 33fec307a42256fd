import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from measure import modulator, wrdata


INPUTS = 7


def main():
    parser = argparse.ArgumentParser()
    # the deck holds each input for periods + 3 clock periods
    parser.add_argument("--periods", type=int, default=40)
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vectors = wrdata.read(os.path.join(folder, "modulator.txt"))
        time, clock, up, down, vint, vdiff = wrdata.need(vectors, "time", "clk", "up", "down", "vint", "vdiff")
        result = modulator.linearity(time, clock, up, down, vint, vdiff, periods=args.periods, windows=INPUTS)
        for level, count, corrected in zip(result["inputs"], result["counts"], result["corrected"]):
            print(f"# input {level * 1e3:8.2f} mV  count {count:4d}  corrected {corrected:8.3f}")
        wrdata.report("inl_pct", result["inl_pct"])
        wrdata.report("pulse_step_v", result["step_v"])
        wrdata.report("fullscale_v", result["fullscale_v"])
    except wrdata.MeasureError as error:
        print(f"modulator: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
