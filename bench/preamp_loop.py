import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import operating_point, wrdata
from measure.loop import phase_margin_deg, tian_loop_gain

# (file suffix, ratio, init level)
CASES = [(f"{ratio}_{init}", ratio, init) for init in (0, 1) for ratio in (100, 50, 20)]


# NETLIST SPLIT
# The loop closes inside the preamp subcircuit, so no port can break it. The
# decks therefore simulate a copy of the composed run.sp in which the preamp
# subcircuit gets probe pairs inside, named so that `alter` can reach them.

def _nodes(tokens):
    """Indexes of the node tokens of one element line."""
    kind = tokens[0][0].lower()
    if kind == "x":
        last = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens)) - 1
        return range(1, last)
    if kind in "rcl":
        return range(1, 3)
    return range(0)


def split_preamp(lines, mode):
    """Insert Tian probes into the preamp subcircuit.

    differential: a pair between the OTA outputs and the preamp_core's outp
    and outn pins, so the CB network and the summing nodes are on the far side
    and the OTA with the sampling load on the near side.
    common: one probe between the CMFB diode node vc and the four load gates.
    """
    out, inside, probed = [], False, False
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == "preamp":
            inside = True
        elif inside and head == ".ends":
            if not probed:
                raise wrdata.MeasureError(f"no break point for the {mode} loop in the preamp subcircuit")
            probes = (("p", "outp"), ("n", "outn")) if mode == "differential" else (("c", "vc"),)
            for side, node in probes:
                out.append(f"Vloop_{side} loop_{side} {node} dc 0 ac 0\n")
                out.append(f"Iloop_{side} 0 loop_{side} dc 0 ac 0\n")
            inside = False
        elif inside and tokens and not head.startswith((".", "*")):
            nodes = list(_nodes(tokens))
            lowered = [tokens[index].lower() for index in nodes]
            model = tokens[nodes[-1] + 1].lower() if head.startswith("x") else ""
            if mode == "differential" and model == "preamp_core":
                tokens[3], tokens[4] = "loop_p", "loop_n"
                probed = True
            elif mode == "common" and "mos" in model and lowered[1] == "vc" and lowered[0] != "vc":
                tokens[2] = "loop_c"
                probed = True
            line = " ".join(tokens) + "\n"
        out.append(line)
    if not probed:
        raise wrdata.MeasureError("no preamp subcircuit found")
    return out


def split_deck(source, target, mode):
    """Copy a composed deck without its control block, with probes in the preamp."""
    folder = os.path.dirname(os.path.abspath(source))
    lines = []
    with open(source) as handle:
        deck = handle.readlines()
    control = False
    for line in deck:
        head = line.split()[0].lower() if line.split() else ""
        if head == ".control":
            control = True
        if not control and head != ".end":
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            path = match and os.path.join(folder, match.group(1).strip("\"'"))
            if path and os.path.isfile(path) and re.search(r"^\s*\.subckt\s+preamp\s", open(path).read(),
                                                           re.IGNORECASE | re.MULTILINE):
                lines += open(path).readlines()
            else:
                lines.append(line)
        if head == ".endc":
            control = False
    with open(target, "w") as handle:
        handle.writelines(split_preamp(lines, mode))
        handle.write(".end\n")


def probe_aliases(split):
    """Each probe's inner node against the node that it breaks, as flattened names under xpre.

    A Tian probe's inner node exists only in the split deck, so the power-up of
    the plain circuit records no voltage for it. With no start there, the init-high
    operating points failed.
    """
    aliases = {}
    with open(split) as handle:
        for line in handle:
            tokens = line.split()
            if tokens and re.match(r"vloop_\w+$", tokens[0], re.IGNORECASE):
                aliases[f"xpre.{tokens[1]}"] = tokens[2] if tokens[2] in ("outp", "outn") else f"xpre.{tokens[2]}"
    if not aliases:
        raise wrdata.MeasureError(f"no probe in {split}")
    return aliases


# PHASE MARGIN

def margin(folder, name):
    """Phase margin from the voltage and current runs of one probe pair, NAME_v.txt and NAME_i.txt."""
    voltage_run = wrdata.read(os.path.join(folder, f"{name}_v.txt"), complex_names=("v1", "i1"))
    current_run = wrdata.read(os.path.join(folder, f"{name}_i.txt"), complex_names=("v2", "i2"))
    frequency, v1, i1 = wrdata.need(voltage_run, "frequency", "v1", "i1")
    other, v2, i2 = wrdata.need(current_run, "frequency", "v2", "i2")
    if frequency.shape != other.shape or not (frequency == other).all():
        raise wrdata.MeasureError(f"{name}: the two probe runs have different frequencies")
    return phase_margin_deg(frequency, tian_loop_gain(v1, i1, v2, i2))[0]


def output_common_mode(folder, name):
    """Output common mode of the operating point that the AC runs linearised."""
    vectors = wrdata.read(os.path.join(folder, f"{name}_op.txt"))
    (level,) = wrdata.need(vectors, "outcm")
    level = float(np.real(level).ravel()[-1])
    if not 1.2 < level < 2.1:
        raise wrdata.MeasureError(f"{name}: output common mode {level:.3g} V, so the operating point failed")
    return level


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    margins, missing = [], []
    for suffix, _, init in CASES:
        name = f"preamp_loop_{suffix}"
        try:
            output_common_mode(folder, name)
            margins.append((init, margin(folder, name)))
        except wrdata.MeasureError as error:
            if not init:
                raise
            missing.append(str(error))

    # Init high is a start-up state with its own compensation. Its margins are
    # printed under their own name and gate nothing, so a setting whose
    # operating point fails there is named on stderr and gives no figure.
    for init, value in margins:
        wrdata.report("pm_init_deg" if init else "pm_deg", value)
    for message in missing:
        print(f"preamp_loop: init high, no figure: {message}", file=sys.stderr)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["split"]:
            split_deck(sys.argv[3], sys.argv[4], sys.argv[2])
        elif sys.argv[1:2] == ["start"]:
            operating_point.start_deck(*sys.argv[2:5])
        elif sys.argv[1:2] == ["start_free"]:
            operating_point.start_deck(*sys.argv[2:5], free_rails=True)
        elif sys.argv[1:2] == ["start_free_split"]:
            operating_point.start_deck(*sys.argv[2:5], aliases=probe_aliases(sys.argv[2]), free_rails=True)
        elif sys.argv[1:2] == ["start_split"]:
            operating_point.start_deck(*sys.argv[2:5], aliases=probe_aliases(sys.argv[2]))
        elif sys.argv[1:2] == ["circuit"]:
            operating_point.circuit_deck(*sys.argv[2:4])
        else:
            main()
    except wrdata.MeasureError as error:
        print(f"preamp_loop: {error}", file=sys.stderr)
        sys.exit(1)
