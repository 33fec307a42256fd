import argparse
import csv
import datetime
import math
import os
import re
import sys
import tomllib

BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted", "model": "model"}

CONFIGS = (
    ("forlock", "Channel", "signoff/forlock.toml"),
    ("preamp_core", "Drawn preamp core", "signoff/preamp_core.toml"),
)
TARGETS = ("doc/datasheet.md", "README.md")


class TableError(Exception):
    """A configuration, CSV or target file that can't give the table."""


# CONFIGURATION
def load_toml(path):
    if not os.path.isfile(path):
        raise TableError(f"no configuration {path}")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None


def read_config(path, root="."):
    """Corners and rows of one configuration, with the rows of included (locked) files first."""
    top = load_toml(os.path.join(root, path))
    includes = top.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    corners, rows = [], []
    for source, locked in [(os.path.join(root, name), True) for name in includes] + [(None, False)]:
        data = top if source is None else load_toml(source)
        corners += [corner["name"] for corner in data.get("corner", [])]
        for spec in data.get("spec", []):
            rows.append(dict(spec, locked=locked))
    if not corners or not rows:
        raise TableError(f"{path} has no corners or no rows")
    return corners, rows


# VALUES
def read_values(path, rows, corners):
    """{(row, corner): [(value, netlist)]} from one values.csv that signoff sim or run left."""
    if not os.path.isfile(path):
        raise TableError(f"no values file {path}")
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise TableError(f"{path}: header {header}, expected {','.join(HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{number}: {len(fields)} fields")
            name, where, text, unit, netlist = fields
            if name not in units:
                raise TableError(f"{path}:{number}: no row {name} in the configuration")
            if unit != units[name]:
                raise TableError(f"{path}:{number}: unit {unit!r}, row {name} is in {units[name]!r}")
            corner = where.split(" ")[0]
            if corner not in corners:
                raise TableError(f"{path}:{number}: unknown corner {where!r}")
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {text} is not finite")
            values.setdefault((name, corner), []).append((value, netlist))
    if not values:
        raise TableError(f"{path} holds no figures")
    return values


def describe_run(path, values, run=None):
    """The command that left a values.csv, read from its folder names, and the file's date."""
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    written = f"written {stamp:%Y-%m-%d %H:%M} UTC"
    if run:
        return f"{path} ({run})"
    match = re.search(r"build/signoff/(\w+?)(?:\.sim\.(\w+))?/spec/values\.csv$", path.replace(os.sep, "/"))
    if not match:
        return f"{path} ({written})"
    if not match[2]:
        return f"{path} (signoff run signoff/{match[1]}.toml, {written})"
    command = f"signoff sim signoff/{match[1]}.toml {match[2]}"
    corners = sorted({corner for _, corner in values})
    if len(corners) == 1:
        command += f" --corner {corners[0]}"
    return f"{path} ({command}, {written})"


# TABLE
def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def limit(row):
    unit = row.get("unit", "")
    if unit and unit != "%":
        unit = " " + unit
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])}{unit}"
    else:
        text = f"at least {number(row['min'])}{unit}"
    if "samples" in row:
        text += f", {row['samples']} mismatch samples"
    return text


def cell(found):
    if not found:
        return "no figure"
    numbers = sorted(value for value, _ in found)
    if len(numbers) == 1:
        return number(numbers[0])
    return f"{number(numbers[0])} to {number(numbers[-1])}"


def table(corners, rows, values):
    lines = [
        "| Row | Figure | Limit | " + " | ".join(corners) + " | Netlist |",
        "|---|---|---|" + "---|" * len(corners) + "---|",
    ]
    for row in rows:
        name = row["name"]
        if row.get("stretch"):
            name += " (stretch)"
        if not row["locked"]:
            name += " (project)"
        held = row.get("corners", corners)
        cells, netlists = [], set()
        for corner in corners:
            found = values.get((row["name"], corner), [])
            netlists.update(NETLISTS.get(netlist, netlist) for _, netlist in found)
            cells.append(cell(found) if corner in held else "")
        netlist = ", ".join(sorted(netlists)) if netlists else "none"
        lines.append(f"| {name} | {row['figure']} | {limit(row)} | " + " | ".join(cells) + f" | {netlist} |")
    return lines


def block(sections, sources, note=None):
    lines = [BEGIN, ""]
    for title, config, corners, rows, values in sections:
        lines += [f"{title} ({config}):", ""] + table(corners, rows, values) + [""]
    lines += [
        "Generated by doc/results_table.py from:",
        "",
    ]
    lines += [f"- {source}" for source in sources]
    lines += [
        "",
        "Netlist names the circuit behind each figure: schematic, extracted (the drawn core's layout), "
        "model, or configured (a command bench that brings its own design, such as the counter's Icarus benches). "
        "A range gives the least and greatest of several figures (gain settings or mismatch samples). "
        "A blank cell is a corner that the row does not cover. The verdicts are signoff's, "
        "and signoff/pending lists every row that is not met.",
        "",
    ]
    if note:
        lines += [note, ""]
    lines.append(END)
    return "\n".join(lines)


def replace_block(path, text):
    if not os.path.isfile(path):
        raise TableError(f"no target file {path}")
    with open(path) as handle:
        content = handle.read()
    start, stop = content.find(BEGIN), content.find(END)
    if start < 0 or stop < start:
        raise TableError(f"{path} has no {BEGIN} ... {END} pair")
    with open(path, "w") as handle:
        handle.write(content[:start] + text + content[stop + len(END):])


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results table into the datasheet and the README.")
    parser.add_argument("--values", action="append", metavar="CONFIG=CSV",
                        help="a values.csv for one configuration, repeatable "
                             "(default: build/signoff/CONFIG/spec/values.csv of every configuration)")
    parser.add_argument("--run", help="words naming the run, in place of the command read from the path")
    parser.add_argument("--note", help="a paragraph to print under the table")
    parser.add_argument("--write", action="append", metavar="FILE", help="target file, repeatable")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    names = {name for name, _, _ in CONFIGS}
    files = {name: [] for name in names}
    for item in args.values or [f"{name}=build/signoff/{name}/spec/values.csv" for name, _, _ in CONFIGS]:
        name, separator, path = item.partition("=")
        if not separator or name not in names:
            raise TableError(f"--values {item}: expected one of {', '.join(sorted(names))}=CSV")
        files[name].append(path)

    sections, sources = [], []
    for name, title, config in CONFIGS:
        corners, rows = read_config(config, args.root)
        values = {}
        for path in files[name]:
            found = read_values(path, rows, corners)
            for key, figures in found.items():
                values.setdefault(key, []).extend(figures)
            sources.append(describe_run(path, found, args.run))
        sections.append((title, config, corners, rows, values))

    text = block(sections, sources, args.note)
    for target in args.write or [os.path.join(args.root, target) for target in TARGETS]:
        replace_block(target, text)


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
