import math
import os
import re
import sys

sys.path.insert(0, os.getcwd())

from bench.preamp_loop import output_common_mode
from measure import wrdata

# First match wins; a device is named by its flattened path
GROUPS = (
    ("noise_sensors_nv", re.compile(r"^rsens_")),
    ("noise_sources_nv", re.compile(r"^xbias\.")),
    ("noise_pseudo_bias_nv", re.compile(r"^xpseudo\.")),
    ("noise_pair_nv", re.compile(r"^xpre\.xcore\.xm")),
    ("noise_legs_nv", re.compile(r"^xpre\.xcore\.(xl|xf|.*leg)")),
    ("noise_preamp_other_nv", re.compile(r"^xpre\.")),
    ("noise_fixture_nv", re.compile(r"")),
)


def read_parts(path):
    """Output noise density of each device from ngspice's `print all` of the noise1 plot."""
    if not os.path.isfile(path):
        raise wrdata.MeasureError(f"no bench output {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, separator, value = line.rpartition(" = ")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise wrdata.MeasureError(f"{path}:{number}: not a value") from None
            if not separator or not math.isfinite(values[name.strip()]):
                raise wrdata.MeasureError(f"{path}:{number}: garbled line")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    output_common_mode(folder, "preamp_noise")
    values = read_parts(os.path.join(folder, "preamp_noise_parts.txt"))
    total_out, total_in = wrdata.need(values, "onoise_spectrum", "inoise_spectrum")
    if total_in <= 0 or total_out <= 0:
        raise wrdata.MeasureError("noise totals are not positive")
    gain = total_out / total_in

    # a device's total is the name that its own sources extend with "_"
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]
    power = dict.fromkeys((group for group, _ in GROUPS), 0.0)
    for name in devices:
        path = re.sub(r"^onoise_([a-z]\.)?", "", name)
        group = next(group for group, pattern in GROUPS if pattern.match(path))
        power[group] += values[name] ** 2

    if not devices or abs(math.sqrt(sum(power.values())) / total_out - 1) > 0.05:
        raise wrdata.MeasureError("device shares do not add up to the output noise")
    for group, share in power.items():
        wrdata.report(group, math.sqrt(share) / gain * 1e9)


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        print(f"preamp_noise: {error}", file=sys.stderr)
        sys.exit(1)
