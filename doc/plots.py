import argparse
import csv
import datetime
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import modulator, wrdata

BUILD = "build/signoff/forlock.sim.{bench}/spec/{bench}/tt"
SETTINGS = ((100, "40 dB"), (50, "34 dB"), (20, "26 dB"))
MODULATOR_PERIODS = 40  # clock periods a static input is counted, as in bench/modulator.py
MODULATOR_INPUTS = 7
NOISE_LIMIT_NV = 400
SIZE = (5.2, 3.3)
DPI = 100


def stamp(path, bench):
    when = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return f"signoff sim {bench}, tt, schematic, {when:%Y-%m-%d}"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py"})
    plt.close(figure)


# PREAMPLIFIER GAIN
def gain_db(path):
    """Frequency and differential gain in dB from one preamp_ac sweep file."""
    vectors = wrdata.read(path, complex_names=("vin", "vout"))
    frequency, vin, vout = wrdata.need(vectors, "frequency", "vin", "vout")
    if np.any(np.abs(vin) == 0):
        raise wrdata.MeasureError(f"{path}: zero input")
    return frequency, 20 * np.log10(np.abs(vout / vin))


def plot_gain(folder, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for ratio, label in SETTINGS:
        frequency, gain = gain_db(os.path.join(folder, f"preamp_ac_{ratio}.txt"))
        axes.semilogx(frequency, gain, label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(0, 45)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="Setting", loc="lower right")
    axes.set_title(stamp(os.path.join(folder, "preamp_ac_100.txt"), "preamp_ac"), fontsize=9)
    save(figure, output)


# INPUT NOISE
def input_noise_nv(path):
    """Frequency and input-referred noise density in nV/rtHz from the noise sweep file."""
    vectors = wrdata.read(path)
    frequency, noise = wrdata.need(vectors, "frequency", "inoise_spectrum")
    if np.any(noise <= 0):
        raise wrdata.MeasureError(f"{path}: noise density not positive")
    return frequency, noise * 1e9


def plot_noise(folder, output):
    path = os.path.join(folder, "preamp_noise_sweep.txt")
    frequency, noise = input_noise_nv(path)
    figure, axes = plt.subplots(figsize=SIZE)
    at_10hz = np.interp(10, frequency, noise)
    axes.loglog(frequency, noise, label="40 dB setting")
    axes.plot([10], [at_10hz], "o", color="C0")
    axes.annotate(f"{at_10hz:.0f} nV/rtHz at 10 Hz", (10, at_10hz), xytext=(8, -14), textcoords="offset points",
                  fontsize=8)
    axes.plot([10], [NOISE_LIMIT_NV], "_", color="C3", markersize=16, markeredgewidth=2, label="limit at 10 Hz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right")
    axes.set_title(stamp(path, "preamp_noise_sweep"), fontsize=9)
    save(figure, output)


# PULSE DENSITY
def pulse_density(path, periods=MODULATOR_PERIODS, inputs=MODULATOR_INPUTS):
    """Static inputs (V), corrected pulse densities and their error from the fitted line (% of the pulse limit)."""
    vectors = wrdata.read(path)
    time, clock, up, down, vint, vdiff = wrdata.need(vectors, "time", "clk", "up", "down", "vint", "vdiff")
    result = modulator.linearity(time, clock, up, down, vint, vdiff, periods=periods, windows=inputs)
    density = result["corrected"] / periods
    slope, offset = np.polyfit(result["inputs"], density, 1)
    error = 100 * (density - (slope * result["inputs"] + offset))
    return result["inputs"], density, error


def plot_density(folder, output):
    path = os.path.join(folder, "modulator.txt")
    inputs, density, error = pulse_density(path)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True,
                                          gridspec_kw={"height_ratios": (2, 1)})
    line = np.linspace(inputs.min(), inputs.max(), 2)
    upper.plot(line * 1e3, np.polyval(np.polyfit(inputs, density, 1), line), color="0.6", linewidth=1)
    upper.plot(inputs * 1e3, density, "o")
    upper.set_ylabel("Pulse density")
    upper.grid(True, alpha=0.3)
    upper.set_title(stamp(path, "modulator"), fontsize=9)
    lower.plot(inputs * 1e3, error, "o-")
    lower.axhline(0, color="0.6", linewidth=1)
    lower.set_ylabel("Error (% of limit)")
    lower.set_xlabel("Differential input outp - outn (mV)")
    lower.grid(True, alpha=0.3)
    save(figure, output)


# COUNT AGAINST MODULATION DEPTH
def depth_records(path):
    """Model counts against depth for each gain setting, from model/records.py's count_vs_depth.csv."""
    if not os.path.isfile(path):
        raise wrdata.MeasureError(f"no model record {path}")
    records = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["gain_db", "depth_pct", "count"]:
        raise wrdata.MeasureError(f"{path}: not a count_vs_depth record")
    for number, row in enumerate(rows[1:], start=2):
        try:
            gain, depth, count = float(row[0]), float(row[1]), float(row[2])
        except (ValueError, IndexError):
            raise wrdata.MeasureError(f"{path}:{number}: garbled line") from None
        records.setdefault(gain, ([], []))
        records[gain][0].append(depth)
        records[gain][1].append(count)
    if not records:
        raise wrdata.MeasureError(f"{path}: no counts")
    return {gain: (np.array(depths), np.array(counts)) for gain, (depths, counts) in records.items()}


def channel_counts(path):
    """Transistor counts of the whole channel by corner, from a signoff run's values.csv."""
    if not os.path.isfile(path):
        raise wrdata.MeasureError(f"no signoff values {path}")
    counts = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") in ("count_typical", "count_corners"):
                try:
                    counts[row["where"]] = float(row["value"])
                except (KeyError, TypeError, ValueError):
                    raise wrdata.MeasureError(f"{path}: garbled count row") from None
    if not counts:
        raise wrdata.MeasureError(f"{path}: no channel count")
    return counts


def plot_depth(build, output):
    records = depth_records(os.path.join(build, "build/records/count_vs_depth.csv"))
    values = os.path.join(build, "build/signoff/forlock/spec/values.csv")
    counts = channel_counts(values)
    figure, axes = plt.subplots(figsize=SIZE)
    for gain in sorted(records, reverse=True):
        depths, model_counts = records[gain]
        axes.loglog(depths, np.maximum(model_counts, 0.5), label=f"model, {gain:.0f} dB")
    for corner, count in sorted(counts.items()):
        axes.loglog([0.05], [count], "o", label=f"transistors, 40 dB, {corner}")
    axes.set_xlabel("Modulation depth (%)")
    axes.set_ylabel("Count over two reference periods")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    when = datetime.datetime.fromtimestamp(os.path.getmtime(values), datetime.timezone.utc)
    axes.set_title(f"model (tt parameters), channel signoff run, schematic, {when:%Y-%m-%d}", fontsize=9)
    save(figure, output)


# MAIN
PLOTS = {
    "gain": (plot_gain, "preamp_ac", "preamp_gain.png"),
    "noise": (plot_noise, "preamp_noise_sweep", "preamp_noise.png"),
    "density": (plot_density, "modulator", "modulator_density.png"),
    "depth": (plot_depth, None, "count_depth.png"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the tt bench runs.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--build", default=".", help="folder that holds build/signoff")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {unknown[0]}")
    for name in args.plots or PLOTS:
        draw, bench, png = PLOTS[name]
        source = args.build if bench is None else os.path.join(args.build, BUILD.format(bench=bench))
        draw(source, os.path.join(args.out, png))
        print(f"{name}: {os.path.join(args.out, png)}")


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
