import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402
import reset_test  # noqa: E402

CASE_OUTPUT = """search 1 ended at 39000 ns: CODE 7, CAL_FAIL 0, passes 7 and 7, best 7
case = best_07
searches = 1
aborted = 0
checks = 1179
errors = 0
- model/tb_logic.sv:270: Verilog $finish
"""


# LOGIC BENCH SUMMARY

def test_summary_of_a_known_output():
    assert logic_bench.summary(CASE_OUTPUT, "best_07") == (1179, 0)


def test_summary_counts_errors():
    text = CASE_OUTPUT.replace("errors = 0", "errors = 2")
    assert logic_bench.summary(text, "best_07") == (1179, 2)


@pytest.mark.parametrize("text", [
    CASE_OUTPUT.replace("errors = 0", "errors = none"),
    CASE_OUTPUT.replace("checks = 1179", "checks = 11x9"),
    CASE_OUTPUT.replace("checks = 1179", "checks = 0"),
    CASE_OUTPUT.replace("errors = 0", "errors = 2000"),
    CASE_OUTPUT + "errors = 0\n",
    CASE_OUTPUT.replace("case = best_07", "case = best_08"),
])
def test_summary_rejects_a_garbled_output(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary(text, "best_07")


@pytest.mark.parametrize("text", [
    "",
    CASE_OUTPUT.replace("errors = 0\n", ""),
    CASE_OUTPUT.replace("checks = 1179\n", ""),
    "search 1 ended at 39000 ns\n%Error: tb_logic.sv:60: Verilog $stop\n",
])
def test_summary_rejects_a_missing_output(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary(text, "best_07")


def test_build_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tb_logic;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(logic_bench, "SOURCES", [broken])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() != 0
    assert " = " not in capsys.readouterr().out


# CASE PARAMETERS

def nearest_code(values):
    ratios = [values[f"c_on_{code}"] / values["c_off"] for code in range(16)]
    return min(range(16), key=lambda code: abs(ratios[code] - 1.6))


@pytest.mark.parametrize("step", [logic_bench.COARSE_STEP, logic_bench.FINE_STEP])
def test_moved_curve_puts_the_best_code_at_every_code(step):
    base = logic_bench.read_params(logic_bench.BASE_PARAMS)
    for best in range(16):
        values = logic_bench.moved_curve(base, best, step)
        assert nearest_code(values) == best
        assert all(values[f"c_on_{code}"] < values[f"c_on_{code + 1}"] for code in range(15))


def test_cases_have_unique_names_and_every_best_code():
    found = logic_bench.cases(logic_bench.read_params(logic_bench.BASE_PARAMS))
    names = [name for name, _, _, _ in found]
    assert len(names) == len(set(names))
    assert {f"best_{best:02d}" for best in range(16)} <= set(names)


def test_written_parameters_read_back(tmp_path):
    base = logic_bench.read_params(logic_bench.BASE_PARAMS)
    path = logic_bench.write_params(tmp_path / "params.txt", logic_bench.moved_curve(base, 4))
    again = logic_bench.read_params(path)
    assert again.keys() == base.keys()
    assert again["c_on_4"] == pytest.approx(1.6 * base["c_off"] + 0.3 * logic_bench.COARSE_STEP)


# RESET TEST

def test_unknown_outputs_of_a_known_output():
    text = "reset, inputs unknown: 1 unknown output bits, 0x0\nunknown_outputs = 3\n"
    assert reset_test.unknown_outputs(text) == 3


@pytest.mark.parametrize("text", [
    "unknown_outputs = x\n",
    "unknown_outputs = -1\n",
    "unknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_unknown_outputs_rejects_a_garbled_output(text):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.unknown_outputs(text)


def test_unknown_outputs_rejects_a_missing_output():
    with pytest.raises(reset_test.ResetTestError):
        reset_test.unknown_outputs("tests/tb_lofic_reset.sv:74: $finish called at 380000 (1ps)\n")


def test_reset_test_runs_clean(tmp_path):
    # A missing simulator fails, never skips.
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reset_test.py")], capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "unknown_outputs = 0"


def test_reset_test_fails_without_a_simulator(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reset_test.py")], capture_output=True, text=True,
                          env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout
