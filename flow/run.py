import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.flow import figures
from measure.wrdata import MeasureError

WORK = os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join("ihp-sg13g2", "lockin_counter", "base")
CORES = 2


def run_flow():
    """Run the kit's ORFS from synthesis to the final report under build/flow; False if make fails."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"counter_flow: {name} is not set", file=sys.stderr)
            return False

    # Every run starts from an empty folder, so no stage is taken from an earlier run.
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)

    command = ["make", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
               f"FLOW_HOME={os.environ['FLOW_HOME']}",
               f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}"]
    log_path = os.path.join(WORK, "flow.log")
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log_path) as log:
            print("".join(log.readlines()[-40:]), end="", file=sys.stderr)
        print(f"counter_flow: make stopped with exit code {result.returncode}, see {log_path}", file=sys.stderr)
        return False
    return True


def main():
    if not run_flow():
        return 1
    try:
        found = figures(os.path.join(WORK, "reports", DESIGN), os.path.join(WORK, "logs", DESIGN))
    except MeasureError as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
