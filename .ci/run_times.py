#!/usr/bin/env python3
"""Print, for every bench run that the last signoff runs left in build/signoff, the wall time from its start to the last file it wrote."""

import glob
import os
import sys


def main():
    rows = []
    commands = glob.glob("build/signoff/*/spec/*/*/run.log.cmd") + glob.glob("build/signoff/*/spec/*/*/command.log.cmd")
    for command in sorted(commands):
        folder = os.path.dirname(command)
        log = command[:-len(".cmd")]
        parts = folder.split(os.sep)
        config, bench, corner = parts[2], parts[4], parts[5]
        if not os.path.isfile(log):
            rows.append((config, bench, corner, None))
            continue
        last = max(os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder))
        rows.append((config, bench, corner, last - os.path.getmtime(command)))
    if not rows:
        print("run times: no bench run found under build/signoff")
        return 1
    print("Wall time of each bench run under CI's load, to the last file it wrote (a run that timed out stops counting at its last output):")
    for config, bench, corner, seconds in rows:
        text = "no run.log" if seconds is None else f"{seconds / 60:6.1f} min"
        print(f"  {config:14s} {bench:18s} {corner:14s} {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
