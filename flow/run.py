#!/usr/bin/env python3
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import flow_report

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
OUTPUTS = ("logs", "objects", "reports", "results")


def inside(path, folder):
    return path == folder or folder in path.parents


def main(argv):
    if len(argv) > 2:
        print("usage: run.py [WORK_HOME]", file=sys.stderr)
        return 2
    target = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not target or not flow_home:
        print("run.py needs FLOW_HOME and a work folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = Path(target).resolve()
    flow_home = Path(flow_home).resolve()
    if inside(work, flow_home) or (inside(work, ROOT) and not inside(work, ROOT / "build")):
        print(f"{work}: the flow writes only outside $FLOW_HOME and the sources (build/ is allowed)",
              file=sys.stderr)
        return 2

    # FRESH OUTPUTS
    # make would take results left by an earlier run as up to date and report them again.
    work.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)

    # FLOW
    log_path = work / "flow.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log_path, "w") as log:
        done = subprocess.run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                               "NUM_CORES=2", "finish"], stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    with open(log_path, "a") as log:
        log.write(f"\nflow exit {done.returncode}, cpu {cpu:.1f} s, wall {time.monotonic() - start:.1f} s\n")
    if done.returncode:
        tail = log_path.read_text().splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        print(f"the flow failed (exit {done.returncode}); see {log_path}", file=sys.stderr)
        return 1

    # FIGURES
    try:
        found = flow_report.figures(work)
    except flow_report.ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {found['slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
