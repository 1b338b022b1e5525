import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "crossings.py"
CORNERS = ["ss_cold", "ss_cold_low", "ff_hot_lowv", "ff_hot_high", "ff_cold_high"]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def make_runs(spec, strobes=(120.0, 180.0, 150.0), cal=True):
    for corner in CORNERS:
        ratios = "".join(f"code_ratio = {code} {1.55 + 0.007 * code:.4f}\n" for code in range(16))
        write(spec / "core" / corner / "run.log",
              ratios + "ng1_margin_code0 = 0.5\nng1_margin_code15 = -0.03\n")
        write(spec / "core" / corner / "post.log", "largest_step_lsb = 1.5\nmonotonic = 1\nbest_code = 7\n")
        write(spec / "settle" / corner / "post.log",
              "sg_ns = 40\n" + "".join(f"strobe_ns = {value}\n" for value in strobes))
        write(spec / "settle" / corner / "run.log", "csx_top = 1.9\ncsx_bottom = 1.43\ncol_bottom = 0.45\n")
        write(spec / "inl" / corner / "post.log", "inl_pct = 0.05\n")
        write(spec / "noise" / f"{corner}_temp_105" / "post.log", "lcg_uv = 480\n")
        write(spec / "hcg" / corner / "post.log", "hcg_uv_per_e = 26\nhcg_inl_pct = 0.9\nhcg_well_e = 4993\n")
        if cal:
            write(spec / "cal" / corner / "run.log", "pass1_code = 6\npass2_code = 7\ncode = 7\nratio = 1.603\n")


def run(spec):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec)], capture_output=True, text=True)


def cells(stdout, figure):
    lines = stdout.splitlines()
    start = lines.index(f"   * - {figure}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 1 + len(CORNERS)]]


@pytest.mark.parametrize("strobes", [(120.0, 180.0, 150.0), (180.0, 150.0, 120.0)])
def test_slowest_strobe_in_either_order(tmp_path, strobes):
    make_runs(tmp_path, strobes)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout, "Slowest strobe within 0.5 V of reset, strobes judged (settle)") == ["180.0 ns, 3"] * 5


def test_known_cells(tmp_path):
    make_runs(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout, "Ratio at codes 0 and 15 (core)")[0] == "1.550, 1.655"
    assert cells(result.stdout, "NG1 margin at reset, codes 0 and 15 (core)")[0] == "0.500 V, -0.030 V"
    assert cells(result.stdout, "COL at the end of the settle record, and CSX there below reset (settle)")[0] \
        == "0.450 V, 0.470 V"
    assert cells(result.stdout, "Search passes and code, trimmed ratio (cal)")[0] == "6, 7, code 7, 1.603"


def test_cal_not_run_is_said(tmp_path):
    make_runs(tmp_path, cal=False)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout, "Search passes and code, trimmed ratio (cal)") == ["not run"] * 5


def test_missing_run_fails(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "inl" / "ff_hot_high" / "post.log").unlink()
    result = run(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_value_fails(tmp_path):
    make_runs(tmp_path)
    write(tmp_path / "noise" / "ss_cold_temp_105" / "post.log", "lcg_uv = nan\n")
    result = run(tmp_path)
    assert result.returncode != 0 and "not finite" in result.stderr
