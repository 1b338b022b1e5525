import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_controller_bench(tmp_path):
    # Icarus runs the self-checking bench; a missing simulator fails, never skips.
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests" / "tb_lofic_ctrl.sv"),
                            str(ROOT / "rtl" / "lofic_ctrl.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    summary = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", run.stdout)
    assert summary, run.stdout
    passed, failed = map(int, summary[-1])
    assert failed == 0 and passed > 5000, run.stdout
