import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
TOOL = ROOT / "benches" / "lofic_measure.py"
CASE = HERE / "cases" / "noise_run"
sys.path.insert(0, str(TOOL.parent))

import lofic_measure as lm  # noqa: E402

KT = 1.380649e-23 * 378.15
NFET = "msky130_fd_pr__nfet_g5v0d10v5"
PFET = "msky130_fd_pr__pfet_g5v0d10v5"

# The case folder's switches: extracted device, gds, pole of the transfer R_on/(1 + jf/pole),
# and the kit's channel part. The log's read total is 4.45803e-09 V^2.
SWITCHES = {
    "sel": ("x87", 2.0e-4, 2e6, 1.0e-10),
    "fben": ("x10", 4.0e-4, 0.5e6, -2.0e-11),
    "sg": ("x71", 5.0e-5, 1e6, 1.5e-9),
    "bypass0": ("x92", 2.0e-4, 5e6, 1.0e-12),
    "bypass1": ("x118", 2.0e-4, 5e6, 1.0e-12),
    "bypass2": ("x45", 2.0e-4, 5e6, 1.0e-12),
    "foot": ("x140", 2.5e-4, 3e6, -3.0e-13),
}
READ_TOTAL = 4.45803e-09


def run_tool(folder, temp=105):
    return subprocess.run([sys.executable, str(TOOL), "noise", str(folder), "--temp", str(temp), "--cs", "40e-15"],
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def thermal_v2(gds, pole):
    # 4kT/R through R/(1 + jf/pole), integrated from 1 kHz to 1 GHz in closed form.
    r_on = 1 / gds
    return 4 * KT / r_on * r_on ** 2 * pole * (math.atan(1e9 / pole) - math.atan(1e3 / pole))


def case_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWERS

def test_resistor_matches_ngspice():
    # ngspice 45's .noise of this bench at tt and 105 C, with SEL swapped for a noisy
    # 4393.5 Ohm resistor, gave that resistor 1.0958272649e-09 V^2 at COL. The file is
    # the AC response at COL to 1 A across the resistor on the same grid.
    frequency, (transfer,) = lm.read_wrdata(HERE / "cases" / "noise_resistor_transfer.txt", 1)
    part = lm.channel_noise_v2(1 / 4393.518681241433, frequency, transfer, 105)
    assert part == pytest.approx(1.0958272649e-09, rel=1e-5)


def test_switches_replaced_known_answer():
    result = run_tool(CASE)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    kit_sum = thermal_sum = 0.0
    for name, (_, gds, pole, kit) in SWITCHES.items():
        thermal = thermal_v2(gds, pole)
        assert values[f"{name}_ron_ohm"] == pytest.approx(1 / gds, rel=1e-6)
        assert values[f"{name}_kit_uv"] == pytest.approx(math.copysign(math.sqrt(abs(kit)), kit) * 1e6, rel=1e-6)
        assert values[f"{name}_4ktr_uv"] == pytest.approx(math.sqrt(thermal) * 1e6, rel=3e-3)
        kit_sum += kit
        thermal_sum += thermal

    # 2kTR, or the kit's parts left in beside 4kTR, land well outside the tolerance.
    read = math.sqrt(READ_TOTAL - kit_sum + thermal_sum) * 1e6
    for wrong in (READ_TOTAL - kit_sum + thermal_sum / 2, READ_TOTAL + thermal_sum):
        assert abs(math.sqrt(wrong) * 1e6 / read - 1) > 0.05
    assert values["read_uv"] == pytest.approx(read, rel=1e-3)
    assert values["read_kit_uv"] == pytest.approx(math.sqrt(READ_TOTAL) * 1e6, rel=1e-6)

    expected = lm.lcg_noise_uv(read * 1e-6, 1.7e-13, 0.96, math.sqrt(6.25e-7), 40e-15, 105)
    for name in ("reset_uv", "bottom_uv", "lcg_uv"):
        assert values[name] == pytest.approx(expected[name], rel=1e-3)


# FINDING THE SWITCHES

def test_schematic_switches_found():
    # The schematic core is hierarchical: SEL is xsel inside xpix.
    netlist = []
    for cell in ("lofic_core", "lofic_pixel", "lofic_feedback", "lofic_injector", "lofic_sink"):
        netlist += lm.spice_statements((ROOT / "circuits" / f"{cell}.spice").read_text())
    deck = lm.spice_statements((CASE / "run.sp").read_text())
    found = lm.find_switches(lm.core_transistors(deck, netlist))
    assert found["sel"].device == f"m.xcore.xpix.xsel.{NFET}"
    assert found["fben"].device == f"m.xcore.xfb.xsw.{NFET}"
    assert found["sg"].device == f"m.xcore.xpix.xsgn.{NFET}"
    assert found["bypass2"].device == f"m.xcore.xfb.xn2.{NFET}"


def test_extracted_switches_found():
    deck = lm.spice_statements((CASE / "run.sp").read_text())
    netlist = lm.spice_statements((CASE / "cells.spice").read_text())
    found = lm.find_switches(lm.core_transistors(deck, netlist))
    assert {name: switch.device for name, switch in found.items()} == {
        name: f"m.xcore.{device}.{NFET}" for name, (device, *_) in SWITCHES.items()}


def test_bench_deck_probes_every_switch():
    lm.check_probes(lm.spice_statements((ROOT / "benches" / "noise.sp").read_text()))


@pytest.mark.parametrize("old, new", [
    ("X87 xpix_sfs SEL COL VSS", "* X87 xpix_sfs SEL COL VSS"),       # SEL gone
    ("X71 csx SG fd VSS", "X71 csx SGB fd VSS"),                       # SG's gate moved
    ("X10 ns1 FBEN VFBS VSS", "X10 ns1 FBEN xfb_nb VSS"),              # channel moved
    ("X87 xpix_sfs SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5",          # SEL twice
     "X87 xpix_sfs SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n"
     "X500 COL SEL xpix_sfs VSS sky130_fd_pr__nfet_g5v0d10v5"),
    ("X92 xfb_n0 xfb_feb0 xfb_nb csy sky130_fd_pr__nfet_g5v0d10v5",    # bypass turned PMOS
     "X92 xfb_n0 xfb_feb0 xfb_nb csy sky130_fd_pr__pfet_g5v0d10v5"),
])
def test_switch_not_found_once_fails(tmp_path, old, new):
    folder = case_copy(tmp_path)
    edit(folder / "cells.spice", old, new)
    result = run_tool(folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "switch" in result.stderr


@pytest.mark.parametrize("old, new", [
    ("isw_sg xcore.fd xcore.csx dc 0 ac 0\n", ""),                                      # no probe
    ("isw_sel xcore.xpix_sfs col", "isw_sel xcore.xpix_sfs xcore.fd"),                   # wrong nets
    ("isw_bypass2 ", "isw_bypass3 xcore.csx col dc 0 ac 0\nisw_bypass2 "),               # not listed
    ("xrep vrst", "xcore2 pd col tg rstb sg sgb sel fben fbenb fe0 fe1 fe2 fe3 fboff inj5 inj8 vinj vfbs "
                  "vddfb ibn vrst vdd2 0 lofic_core\nxrep vrst"),                        # two cores
])
def test_deck_disagrees_fails(tmp_path, old, new):
    folder = case_copy(tmp_path)
    edit(folder / "run.sp", old, new)
    result = run_tool(folder)
    assert result.returncode != 0 and result.stdout == ""


# BAD INPUTS

@pytest.mark.parametrize("file, old, new", [
    ("run.log", "read_v2 = 4.4580300000e-09\ninoise", "read_v2 = abc\ninoise"),          # garbled total
    ("run.log", "c_on = 1.7000000000e-13", "c_on = "),                                  # garbled value
    ("run.log", "csy_v2", "csy_v"),                                                     # run missing
    ("run.log", "onoise_total = 4.4580300000e-09", "onoise_total = 4.4580400000e-09"),  # total not the sum
    ("run.log", f"x4.{NFET}.id = 6.0000000000e-10", f"x4.{NFET}.id = -6.0000000000e-10"),  # negative part
    ("run.log", f"x20.{NFET} = 6.0000000000e-07", f"x20.{NFET} = -6.0000000000e-07"),      # negative in reset
    ("run.log", f"x70.{PFET}.id = 1.0000000000e-09", f"x70.{PFET}.id = -1.0000000000e-09"),  # SG PMOS, not listed
    ("run.log", f"x87.{NFET}.id = 1.0000000000e-10", f"x87.{NFET}.id = nan"),           # switch part nan
    ("run.log", f"onoise_total.m.xcore.x71.{NFET}.id = 1.5000000000e-09\n", ""),        # switch part missing
    ("op_gds.txt", f"m.xcore.x10.{NFET}:", f"m.xcore.x11.{NFET}:"),                     # no gds
    ("op_gds.txt", "        gds                 5e-05", "        gds                  5e-5x"),  # garbled gds
    ("transfer_sg.dat", " 1.0000000000e+03 ", " 1.0000000000e+03 x "),                  # garbled transfer
])
def test_bad_inputs_fail(tmp_path, file, old, new):
    folder = case_copy(tmp_path)
    edit(folder / file, old, new)
    result = run_tool(folder)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.strip()


@pytest.mark.parametrize("name", ["run.log", "run.sp", "cells.spice", "op_gds.txt", "transfer_bypass1.dat"])
def test_missing_file_fails(tmp_path, name):
    folder = case_copy(tmp_path)
    (folder / name).unlink()
    result = run_tool(folder)
    assert result.returncode != 0 and result.stdout == ""


def test_empty_log_fails(tmp_path):
    folder = case_copy(tmp_path)
    (folder / "run.log").write_text("")
    result = run_tool(folder)
    assert result.returncode != 0 and result.stdout == ""


def test_negative_replaced_part_is_accepted():
    # fben's kit part is negative in the case; the replacement takes it out.
    result = run_tool(CASE)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["fben_kit_uv"] < 0


def test_integral_of_flat_density():
    assert lm.noise_integral([1e3, 1e4, 1e5], [2.0, 2.0, 2.0]) == pytest.approx(2.0 * (1e5 - 1e3))


def test_integral_of_power_law():
    # 1/f from 1 kHz to 1 MHz is ln(1000).
    frequency = [1e3, 1e4, 1e5, 1e6]
    assert lm.noise_integral(frequency, [1 / f for f in frequency]) == pytest.approx(math.log(1000))
