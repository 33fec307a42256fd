import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import loop, wrdata


def start_deck(source, nodes, target):
    """Copy a composed deck without its control block, with the node voltages of a wrnodev file as .nodeset lines.

    The supply ramps are dropped, so that ngspice's own transient operating
    point, the last fallback, ramps the supplies to their DC values instead of
    holding them at their time-zero value of 0 V.
    """
    with open(nodes) as handle:
        nodesets = [".nodeset " + line[4:] for line in handle if line.startswith(".ic ")]
    if not nodesets:
        raise wrdata.MeasureError(f"no node voltages in {nodes}")
    lines, control = [], False
    with open(source) as handle:
        for line in handle:
            head = line.split()[0].lower() if line.split() else ""
            if head == ".control":
                control = True
            elif not control and head != ".end":
                lines.append(re.sub(r"\s+pwl\s*\([^)]*\)", "", line, flags=re.IGNORECASE))
            elif head == ".endc":
                control = False
    with open(target, "w") as handle:
        handle.writelines(lines + nodesets)
        handle.write(".option itl1=1000\n.end\n")


def check_levels(folder):
    """The output, summing node and vcm of the linearised point, all near mid-supply."""
    vectors = wrdata.read(os.path.join(folder, "integrator_loop_op.txt"))
    levels = np.array([np.real(vector).ravel()[-1] for vector in wrdata.need(vectors, "vint_op", "sum_op", "vcm_op")])
    if not np.all((levels > 1.2) & (levels < 2.1)):
        raise wrdata.MeasureError(f"operating point failed: vint, sum, vcm = {levels}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    check_levels(folder)
    vectors = wrdata.read(os.path.join(folder, "integrator_loop.txt"), complex_names=("v1", "i1", "v2", "i2"))
    frequency, v1, i1, v2, i2 = wrdata.need(vectors, "frequency", "v1", "i1", "v2", "i2")
    gain = loop.tian_loop_gain(v1, i1, v2, i2)
    margin, crossing = loop.phase_margin_deg(frequency.real, gain)
    wrdata.report("pm_deg", margin)
    wrdata.report("crossing_mhz", crossing / 1e6)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["start"]:
            start_deck(*sys.argv[2:5])
        else:
            main()
    except wrdata.MeasureError as error:
        print(f"integrator_loop: {error}", file=sys.stderr)
        sys.exit(1)
