#!/usr/bin/env python3
"""Usage: python3 crossings/run.py [--jobs N] [--only CROSSING,...] [--bench BENCH,...]"""

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "crossings")

# CROSSINGS
# The slow corner is the specification's slow and cold end. The others cross
# supply, temperature and the passives against the transistors.
CORNERS = {
    "slow_cold": dict(process="ss", vdd=3.0, temp=0, res="wcs", cap="wcs", dvdd=1.08,
                      about="ss, 3.0 V, 0 C, wcs passives (the slow corner)"),
    "fast_hot_low": dict(process="ff", vdd=3.0, temp=70, res="bcs", cap="bcs", dvdd=1.08,
                         about="ff, 3.0 V, 70 C, bcs passives, dvdd 1.08 V"),
    "ss_bcs": dict(process="ss", vdd=3.0, temp=0, res="bcs", cap="bcs", dvdd=1.08,
                   about="ss MOS, 3.0 V, 0 C, bcs res and cap"),
    "ff_wcs": dict(process="ff", vdd=3.6, temp=70, res="wcs", cap="wcs", dvdd=1.32,
                   about="ff MOS, 3.6 V, 70 C, wcs res and cap"),
    "shifter_ss": dict(process="ss", vdd=3.6, temp=0, res="wcs", cap="wcs", dvdd=1.08,
                       about="ss, avdd 3.6 V, dvdd 1.08 V, 0 C"),
    "shifter_ff": dict(process="ff", vdd=3.6, temp=70, res="bcs", cap="bcs", dvdd=1.08,
                       about="ff, avdd 3.6 V, dvdd 1.08 V, 70 C"),
}

BLOCK_BENCHES = ["bias_startup", "preamp_ac", "preamp_loop", "preamp_cmfb", "integrator_loop", "modulator"]
SHIFTER_BENCHES = ["modulator"]

CASES = [(corner, bench) for corner in ("slow_cold", "fast_hot_low", "ss_bcs", "ff_wcs") for bench in BLOCK_BENCHES]
CASES += [(corner, bench) for corner in ("shifter_ss", "shifter_ff") for bench in SHIFTER_BENCHES]

FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")


# Each crossing gets a configuration of its own under build/crossings, which
# includes signoff/forlock.toml and adds one corner, so that no two runs share a
# run folder.
def write_config(corner):
    spec = CORNERS[corner]
    path = os.path.join(OUT, f"{corner}.toml")
    lines = [
        'include = "signoff/forlock.toml"',
        "",
        "[[corner]]",
        f'name = "{corner}"',
        f'process = "{spec["process"]}"',
        f"vdd = {spec['vdd']}",
        f"temp = {spec['temp']}",
        f'res = "{spec["res"]}"',
        f'cap = "{spec["cap"]}"',
        f'hbt = "{spec["res"]}"',
        f"params = {{dvdd = {spec['dvdd']}}}",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def parse(output, bench, corner):
    """Return [(name, value)] from the figure line of one signoff sim run."""
    figures = []
    rows = [line.strip() for line in output.splitlines() if line.startswith("row ")]
    for line in output.splitlines():
        match = FIGURES.match(line.strip())
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                figures.append((name.strip(), float(value)))
            except ValueError:
                figures.append((name.strip(), value.strip()))
    return figures, rows


def run_case(case):
    corner, bench = case
    config = os.path.join(OUT, f"{corner}.toml")
    log = os.path.join(OUT, f"{corner}.{bench}.log")
    start = time.time()
    result = subprocess.run(
        ["signoff", "sim", os.path.relpath(config, ROOT), bench, "--corner", corner, "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    figures, rows = parse(output, bench, corner)
    return corner, bench, result.returncode, figures, rows, time.time() - start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", default="")
    parser.add_argument("--bench", default="")
    args = parser.parse_args()

    os.makedirs(OUT, exist_ok=True)
    cases = CASES
    if args.only:
        wanted = args.only.split(",")
        unknown = [name for name in wanted if name not in CORNERS]
        if unknown:
            sys.exit(f"unknown crossing {unknown}")
        cases = [case for case in cases if case[0] in wanted]
    if args.bench:
        cases = [case for case in cases if case[1] in args.bench.split(",")]
    if not cases:
        sys.exit("no crossing case selected")
    for corner in sorted({case[0] for case in cases}):
        write_config(corner)

    # LONGEST FIRST
    cases = sorted(cases, key=lambda case: case[1] != "modulator")
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner, bench, code, figures, rows, seconds in pool.map(run_case, cases):
            results.append((corner, bench, code, figures, rows, seconds))
            print(f"{corner:14s} {bench:16s} rc={code} {seconds:7.0f} s "
                  + ", ".join(f"{name}={value}" for name, value in figures), flush=True)

    # RESULTS
    failed = []
    with open(os.path.join(OUT, "results.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "figure", "value", "exit", "wall_s"])
        for corner, bench, code, figures, rows, seconds in results:
            if not figures:
                failed.append((corner, bench))
                writer.writerow([corner, bench, "", "", code, f"{seconds:.0f}"])
            for name, value in figures:
                writer.writerow([corner, bench, name, value, code, f"{seconds:.0f}"])

    with open(os.path.join(OUT, "table.md"), "w") as handle:
        handle.write("| Crossing | Bench | Figures | Rows | Wall time |\n|---|---|---|---|---|\n")
        for corner, bench, code, figures, rows, seconds in sorted(results):
            text = ", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                             for name, value in figures) or f"no figure (exit {code})"
            judged = ", ".join(re.sub(r"^row (\w+), ([\w ]+?) on .*$", r"\1 \2", row) for row in rows) or "none"
            handle.write(f"| {corner} | {bench} | {text} | {judged} | {seconds / 60:.1f} min |\n")

    if failed:
        print("no figure from: " + ", ".join(f"{bench} at {corner}" for corner, bench in failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
