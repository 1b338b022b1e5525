#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import lofic_measure as measure

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# ngspice lines that void a run. A redefined subcircuit is expected: the cells that
# signoff hands over come first and win over the copies that the levels include.
FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|failed!|unable to open|cannot open|failed to load|undefined parameter", re.I)


def deck_body(path, title=True):
    """A deck's text without its title and .end, with $ROOT filled in.

    The benches' own include files are written out in place, since ngspice does not
    fill in $ROOT. Includes of circuits get whole paths.
    """
    lines = path.read_text().splitlines()[1 if title else 0:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if match and not os.path.isabs(match[1]):
            target = (path.parent / match[1]).resolve()
            if target.parent == BENCHES:
                body.append(deck_body(target, title=False))
                continue
            line = f".include {target}"
        body.append(line)
    return "\n".join(body)


def run(name, bench, folder):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"codes {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        deck_body(bench),
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode or fatal:
        raise measure.MeasureError(f"{name} run failed: {(fatal or [f'exit {done.returncode}'])[0]}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # SEARCH
    cal = run("cal", BENCHES / "cal.sp", folder)
    found = measure.logged_values(cal, ("code", "cal_fail", "ratio", "pass1_code", "pass2_code"))
    if found["cal_fail"]:
        raise measure.MeasureError("the search raised CAL_FAIL")
    sar = int(round(found["code"]))

    # EVERY CODE
    ratios = measure.code_ratios(run("core", BENCHES / "core.sp", folder))
    best = measure.best_code(ratios)
    below = [code for code in ratios if ratios[code] < 1.6]

    print(f"sar_code = {sar}")
    print(f"sar_ratio = {found['ratio']:.6g}")
    print(f"best_code = {best}")
    print(f"best_ratio = {ratios[best]:.6g}")
    print(f"crossing_code = {max(below) if below else -1}")
    print(f"code_error_lsb = {abs(sar - best)}")
    print(f"pass_error_lsb = {max(abs(int(round(found[name])) - best) for name in ('pass1_code', 'pass2_code'))}")
    largest, rising = measure.code_steps(ratios)
    print(f"largest_step_lsb = {largest:.6g}")
    print(f"monotonic = {int(rising)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"codes.py: error: {error}", file=sys.stderr)
        sys.exit(1)
