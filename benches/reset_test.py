#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "tb_lofic_reset.sv", ROOT / "rtl" / "lofic_ctrl.sv"]


class ResetTestError(Exception):
    pass


def unknown_outputs(text):
    """The count of unknown output bits that the bench printed; anything else raises."""
    found = re.findall(r"(?m)^unknown_outputs = (.*?)\s*$", text)
    if len(found) != 1:
        raise ResetTestError(f"the bench printed unknown_outputs {len(found)} times")
    if not found[0].isdigit():
        raise ResetTestError(f"unreadable count '{found[0]}'")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise ResetTestError(f"{tool} is not installed")
        image = folder / "reset.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                               capture_output=True, text=True)
        (folder / "build.log").write_text(build.stdout + build.stderr)
        if build.returncode:
            raise ResetTestError("the Icarus build failed:\n" + build.stderr.strip())
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
        text = run.stdout + run.stderr
        (folder / "run.log").write_text(text)
        if run.returncode:
            raise ResetTestError(f"vvp exited with {run.returncode}")
        count = unknown_outputs(run.stdout)
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1

    for line in run.stdout.splitlines():
        if "unknown output bits" in line:
            print(line)
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
