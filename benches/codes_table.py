#!/usr/bin/env python3
import sys
from pathlib import Path

import lofic_measure as measure

CAL = ("code", "cal_fail", "pass1_code", "pass2_code", "ratio")
CODES = ("sar_code", "best_code", "code_error_lsb")


def values(path, names):
    """The last `name = number` of each name in a log, None where it is missing."""
    found = {}
    if path.exists():
        for line in path.read_text(errors="replace").splitlines():
            name, equals, rest = line.partition("=")
            if equals and name.strip() in names and rest.split():
                try:
                    found[name.strip()] = float(rest.split()[0])
                except ValueError:
                    pass
    return {name: found.get(name) for name in names}


def show(value, digits=0):
    if value is None:
        return "-"
    return f"{value:.{digits}f}"


def rows(folders):
    for folder in folders:
        # A folder without a sample number is the same corner without mismatch.
        runs = [path for path in Path(folder).glob("spec/codes/*") if path.is_dir()]
        for run in sorted(runs, key=lambda path: (path.name.split("_sample_")[0],
                                                  int(path.name.partition("_sample_")[2] or 0))):
            corner, _, seed = run.name.partition("_sample_")
            seed = seed or "none"
            cal = values(run / "cal.log", CAL)
            codes = values(run / "command.log", CODES)
            passes = [cal["pass1_code"], cal["pass2_code"]]
            ends = any(code in (0, 15) for code in passes if code is not None)
            verdict = "void" if codes["code_error_lsb"] is None else "ok"
            if cal["cal_fail"]:
                verdict = "CAL_FAIL"
            elif codes["code_error_lsb"] is not None and codes["code_error_lsb"] > 1:
                verdict = "code error"
            elif ends:
                verdict = "pass at a code end"
            yield [corner, seed, show(cal["pass1_code"]), show(cal["pass2_code"]), show(cal["code"]),
                   show(codes["best_code"]), show(codes["code_error_lsb"]), show(cal["cal_fail"]),
                   show(cal["ratio"], 4), verdict]


def main(folders):
    head = ["corner", "seed", "pass 1", "pass 2", "code", "best", "error (LSB)", "cal_fail", "ratio", "verdict"]
    table = list(rows(folders))
    if not table:
        raise measure.MeasureError(f"no mismatch runs of the codes bench under {', '.join(folders)}")
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for row in table:
        print("| " + " | ".join(row) + " |")
    bad = [row for row in table if row[-1] != "ok"]
    print(f"\n{len(table)} runs, {len(bad)} not ok")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except measure.MeasureError as error:
        print(f"codes_table.py: error: {error}", file=sys.stderr)
        sys.exit(1)
