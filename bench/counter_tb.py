import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/lockin_counter.sv", "tests/counter/lockin_model.sv", "tests/counter/counter_tb.sv"]
FIGURES = ("failures", "checks")


def simulate(name, sources, figures):
    """Compile into build/counter, run, and pass on the figure lines; False if either step fails."""
    build = os.path.join(ROOT, "build", "counter")
    os.makedirs(build, exist_ok=True)
    image = os.path.join(build, f"{name}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image, *sources], cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        return False
    ran = subprocess.run(["vvp", "-n", image], cwd=ROOT, capture_output=True, text=True)
    print(ran.stdout, end="", file=sys.stderr)
    if ran.returncode != 0:
        return False
    found = {}
    for line in ran.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match and match[1] in figures:
            found[match[1]] = match[2]
    if set(found) != set(figures):
        print(f"{name}: missing figures {sorted(set(figures) - set(found))}", file=sys.stderr)
        return False
    for figure in figures:
        print(f"{figure} = {found[figure]}")
    return True


if __name__ == "__main__":
    sys.exit(0 if simulate("counter_tb", SOURCES, FIGURES) else 1)
