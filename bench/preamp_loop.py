import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import wrdata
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

    differential: between the OTA outputs and the preamp_core's outp and outn
    pins, so the probe sees the CB network and the summing nodes on its far
    side and the OTA with the sampling load on its near side.
    common: between the outputs and the CMFB sense network (every element on
    node cms), which leaves the CB feedback closed.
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
            for side, node in (("p", "outp"), ("n", "outn")):
                out.append(f"Vloop_{side} loop_{side} {node} dc 0 ac 0\n")
                out.append(f"Iloop_{side} 0 loop_{side} dc 0 ac 0\n")
            inside = False
        elif inside and tokens and not head.startswith((".", "*")):
            nodes = list(_nodes(tokens))
            lowered = [tokens[index].lower() for index in nodes]
            if mode == "differential" and head.startswith("x") and tokens[nodes[-1] + 1].lower() == "preamp_core":
                tokens[3], tokens[4] = "loop_p", "loop_n"
                probed = True
            elif mode == "common" and "cms" in lowered:
                for index in nodes:
                    if tokens[index].lower() in ("outp", "outn"):
                        tokens[index] = "loop_" + tokens[index][-1]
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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    margins = [margin(folder, f"preamp_loop_{suffix}") for suffix, _, _ in CASES]
    for value in margins:
        wrdata.report("pm_deg", value)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["split"]:
            split_deck(sys.argv[3], sys.argv[4], sys.argv[2])
        else:
            main()
    except wrdata.MeasureError as error:
        print(f"preamp_loop: {error}", file=sys.stderr)
        sys.exit(1)
