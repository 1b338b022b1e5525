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


def test_search_length_matches_rtl(tmp_path):
    # The benches size their windows from lofic_search.inc, so its counts must be the RTL's.
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    params = {}
    for line in (ROOT / "benches" / "lofic_search.inc").read_text().splitlines():
        if line.lower().startswith(".param"):
            params.update(re.findall(r"(\w+)=(\S+)", line))
    probe = tmp_path / "probe.sv"
    probe.write_text("""module probe;
  lofic_ctrl dut ();
  initial begin
    $display("search_clocks=%0d", dut.SEARCH_CLOCKS);
    $display("pgood_settle=%0d", dut.PGOOD_SETTLE);
    $finish;
  end
endmodule
""")
    image = tmp_path / "probe.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "probe", "-o", str(image), str(probe),
                            str(ROOT / "rtl" / "lofic_ctrl.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    rtl = dict(re.findall(r"(?m)^(\w+)=(\d+)$", run.stdout))
    assert rtl.keys() == {"search_clocks", "pgood_settle"}, run.stdout
    for name, value in rtl.items():
        assert int(params[name]) == int(value), f"{name}: lofic_search.inc has {params[name]}, the RTL {value}"
    assert float(params["search_spare"]) >= 1.1


def test_sim_idle_gap_fits_search(tmp_path):
    # ngspice evaluates the sim bench's window parameters; the deferred search's idle gap
    # (IDLE high with T_RST high) must hold the RTL's search with 10 % to spare.
    assert shutil.which("ngspice"), "ngspice is not installed"
    text = (ROOT / "benches" / "sim.sp").read_text()
    params = [line for line in text.splitlines() if line.lower().startswith((".param", ".csparam"))]
    deck = tmp_path / "windows.sp"
    deck.write_text("\n".join([
        "windows", f".include {ROOT / 'benches' / 'lofic_search.inc'}", *params,
        ".csparam t_search={t_search}", "r1 a 0 1k", "v1 a 0 1", ".op", ".control", "run",
        "print shift_early shift_late t_search", ".endc", ".end"]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout)}
    assert {"shift_early", "shift_late", "t_search"} <= values.keys(), run.stdout + run.stderr
    idle = re.search(r"(?s)^vidle idle_n 0 pwl\((.*?)\)", text, re.M)[1]
    edges = re.findall(r"\{([\d.]+)u\+(shift_early|shift_late)\}", idle.replace("\n+", " "))
    rise = float(edges[2][0]) * 1e-6 + values[edges[2][1]]
    fall = float(edges[4][0]) * 1e-6 + values[edges[4][1]]
    print(f"idle gap {(fall - rise) * 1e6:.2f} us for a {values['t_search'] * 1e6:.2f} us search")
    assert fall - rise >= 1.1 * values["t_search"] + 100e-9, (rise, fall, values)
