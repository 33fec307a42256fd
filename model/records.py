import argparse
import csv
import os
import sys

import numpy as np

from model import channel


def write(path, header, rows):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(header)
        table.writerows(rows)
    print(f"wrote {path} ({len(rows)} rows)")


def depth_sweep(parameters, folder):
    """Count against modulation depth, 0.005% to 0.5%, at each gain setting, noise off."""
    depths = np.geomspace(0.005e-2, 0.5e-2, 41)
    rows = []
    for gain_db in sorted(channel.GAIN_RATIOS):
        reference = channel.run(parameters, 0.05e-2, gain_db)["counts"][0]
        for depth in depths:
            count = channel.run(parameters, depth, gain_db)["counts"][0]
            rows.append([gain_db, f"{depth * 100:.5g}", count, f"{reference * depth / 0.05e-2:.4g}"])
    write(os.path.join(folder, "count_vs_depth.csv"), ["gain_db", "depth_pct", "count", "scaled_from_0.05pct"], rows)


def noise_density(path, corner="tt"):
    """Input noise density in nV/rtHz at corner, from the values.csv of a preamp_noise run."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle)
                    if row.get("row") == "input_noise" and row.get("where") == corner]
    except OSError as error:
        raise channel.ModelError(f"{path}: {error}") from None
    if len(rows) != 1:
        raise channel.ModelError(f"{path} holds {len(rows)} input_noise rows at {corner}, not one")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise channel.ModelError(f"{path}: input_noise at {corner} is not a number: {rows[0]['value']!r}") from None
    if rows[0].get("unit") != "nV/rtHz" or not 0 < value < 1e4:
        raise channel.ModelError(f"{path}: input_noise at {corner} is {value} {rows[0].get('unit')}")
    return value


def window_noise(parameters, folder, noise_nv, seeds):
    """Spread of the count with preamp noise on, for windows of 2 to 32 reference periods."""
    noisy = dict(parameters, noise_nv=noise_nv)
    windows = 64
    runs = [channel.run(noisy, 0.05e-2, noise=True, seed=seed, windows=windows)["counts"]
            for seed in range(1, seeds + 1)]
    rows = []
    for length in (1, 2, 4, 8, 16):
        counts = np.concatenate([np.reshape(run, (-1, length)).sum(axis=1) for run in runs]).astype(float)
        rows.append([2 * length, len(counts), f"{np.mean(counts):.4g}", f"{np.std(counts, ddof=1):.4g}",
                     f"{100 * np.std(counts, ddof=1) / np.mean(counts):.4g}"])
    write(os.path.join(folder, "count_noise_vs_window.csv"),
          ["reference_periods", "windows", "mean_count", "count_rms", "rms_pct"], rows)


def fine_steps(parameters, folder):
    """Counts in steps of 0.001% from 0.040% to 0.060%, noise off, 40 dB."""
    rows = []
    for step in range(21):
        depth = (0.040 + 0.001 * step) * 1e-2
        rows.append([f"{depth * 100:.3f}", channel.run(parameters, depth)["counts"][0]])
    write(os.path.join(folder, "count_fine_steps.csv"), ["depth_pct", "count"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the channel model")
    parser.add_argument("record", choices=["depth", "noise", "steps"])
    parser.add_argument("parameters", help="JSON file of block parameters from the channel bench")
    parser.add_argument("--folder", default="build/records")
    parser.add_argument("--noise-values", help="values.csv of a preamp_noise run, for the noise density at tt")
    parser.add_argument("--seeds", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        parameters = channel.load(args.parameters)
        if args.record == "depth":
            depth_sweep(parameters, args.folder)
        elif args.record == "noise":
            if not args.noise_values:
                raise channel.ModelError("the noise record needs --noise-values")
            noise_nv = noise_density(args.noise_values)
            print(f"input noise {noise_nv:.4g} nV/rtHz from {args.noise_values}")
            window_noise(parameters, args.folder, noise_nv, args.seeds)
        else:
            fine_steps(parameters, args.folder)
    except channel.ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
