import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "operating_points.py"
SIM = {"code": 7, "vrst": 1.835, "csx_reset": 1.834, "col_reset": 0.989, "csy_reset": 1.324,
       "ns1_reset": 0.109, "vdsat_reset": 0.690, "ng1_margin_reset": -0.046, "csx_low_on": 1.610,
       "col_low_on": 0.714, "csy_low_on": 1.612, "ng1_margin_low_on": 0.981, "csx_low_off": 1.478,
       "col_low_off": 0.644, "fd_csx_mv": 0.0}


def write_runs(spec, settle_bottom=1.35, skip=None):
    for corner in ("tt", "ss_cold", "ff_hot", "ss_hot"):
        for bench, values in (("sim", SIM), ("settle", {"csx_top": 1.9, "csx_bottom": settle_bottom,
                                                        "csy_bottom": 1.8, "col_bottom": 0.5})):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            if (bench, corner) == skip:
                continue
            # Earlier values of a name are overwritten by the last one, as in a search log.
            text = "".join(f"{name} = 99\n{name} = {value}\n" for name, value in values.items())
            (folder / "run.log").write_text(text)


def run(spec):
    return subprocess.run([sys.executable, str(SCRIPT), "test run", str(spec)], capture_output=True, text=True)


def test_table_from_the_last_values(tmp_path):
    write_runs(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    margin = lines.index("   * - NG1 Vds margin over vdsat at reset (V)")
    assert lines[margin + 1:margin + 5] == ["     - -0.046"] * 4
    bottom = lines.index("   * - CSX below reset, CSY and COL at the bottom of the settle bench, code 15 (V)")
    assert lines[bottom + 1] == "     - 0.550, 1.800, 0.500"
    assert "Figures from test run." in result.stdout


@pytest.mark.parametrize("skip", [("sim", "ss_hot"), ("settle", "tt")])
def test_missing_run_fails(tmp_path, skip):
    write_runs(tmp_path, skip=skip)
    result = run(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "missing" in result.stderr


def test_garbled_value_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "sim" / "tt" / "run.log").write_text("code = x\n")
    result = run(tmp_path)
    assert result.returncode != 0 and "garbled" in result.stderr
