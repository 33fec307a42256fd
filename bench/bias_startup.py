import os
import sys

sys.path.insert(0, os.getcwd())

from measure import wrdata
from measure.bias import final_current_shift, sensor_settle_time

LONG_STOP_S = 5e-3
LONG_SHIFT_MAX = 0.01


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vectors = wrdata.read(os.path.join(folder, "bias_startup.txt"))
    time, sensor_a, sensor_b, supply, load = wrdata.need(vectors, "time", "isens_a", "isens_b", "isupply", "iload")
    avdd, = wrdata.need(vectors, "v(avdd)")

    # power-up at a 20 us maximum step, checked before any figure is printed
    long_run = wrdata.read(os.path.join(folder, "bias_startup_long.txt"))
    long_time, long_a, long_b = wrdata.need(long_run, "time", "isens_a", "isens_b")
    shift = final_current_shift(long_time, [long_a, long_b], [sensor_a[-1], sensor_b[-1]], LONG_STOP_S)
    if shift > LONG_SHIFT_MAX:
        raise wrdata.MeasureError(f"long-step run ends {shift:.2%} away from the fine run")

    wrdata.report("settle_us", sensor_settle_time(time, [sensor_a, sensor_b]) * 1e6)
    wrdata.report("isens_a_ua", sensor_a[-1] * 1e6)
    wrdata.report("isens_b_ua", sensor_b[-1] * 1e6)

    # block's own current, without the sensors; the sinks are drawn through the load supply
    wrdata.report("idd_ua", (supply[-1] - sensor_a[-1] - sensor_b[-1]) * 1e6)
    wrdata.report("ib_total_ua", load[-1] * 1e6)

    for tap in ("vcm", "vrefp", "vrefn", "vthp", "vthn"):
        voltage, = wrdata.need(vectors, f"v({tap})")
        wrdata.report(f"{tap}_ratio", voltage[-1] / avdd[-1])

    wrdata.report("long_step_shift_pct", shift * 100)


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        print(f"bias_startup: {error}", file=sys.stderr)
        sys.exit(1)
