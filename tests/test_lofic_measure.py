import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
TOOL = HERE.parent / "benches" / "lofic_measure.py"
sys.path.insert(0, str(TOOL.parent))

import lofic_measure as lm  # noqa: E402


def write_wrdata(path, t, *vectors):
    columns = []
    for v in vectors:
        columns += [t, v]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")
    return path


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True)


def exponential(t, t_edge, v0, vf, tau):
    return np.where(t < t_edge, v0, vf + (v0 - vf) * np.exp(-(t - t_edge) / tau))


# READING

def test_read_two_vectors(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    path = write_wrdata(tmp_path / "w.txt", t, t * 2, -t)
    scale, (a, b) = lm.read_wrdata(path, 2)
    assert np.allclose(scale, t) and np.allclose(a, 2 * t) and np.allclose(b, -t)


def test_read_ngspice_file():
    scale, (v,) = lm.read_wrdata(HERE / "cases" / "rc_step.txt", 1)
    assert len(scale) == 142 and scale[-1] == pytest.approx(12e-9)


@pytest.mark.parametrize("text, count", [
    ("", 1),
    ("\n\n", 1),
    ("0 1\n1e-9 2 3\n", 1),                  # extra column
    ("0 1\n1e-9\n", 1),                      # short row
    ("0 1\n1e-9 abc\n", 1),                  # non-number
    ("0 1\n1e-9 nan\n", 1),                  # non-finite
    ("0 1\n\n1e-9 2\n", 1),                  # two sweep blocks
    ("0 1 2\n1e-9 3 4\n", 2),                # single scale, 2 vectors
    ("0 1 5 2\n1e-9 3 6 4\n", 2),            # scale not repeated
    ("time v(out)\n0 1\n", 1),               # wr_vecnames header
])
def test_read_rejects(tmp_path, text, count):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(path, count)


def test_read_missing(tmp_path):
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(tmp_path / "none.txt", 1)


# TIMING

@pytest.mark.parametrize("v0, vf", [(1.0, 0.2), (0.2, 1.0)])
@pytest.mark.parametrize("points", [400, 4001])
def test_settle_exponential(v0, vf, points):
    tau, t_edge, tol = 2e-9, 5e-9, 1e-3
    t = np.linspace(0, 40e-9, points)
    expected = tau * math.log(abs(v0 - vf) / tol)
    measured = lm.settle_time(t, exponential(t, t_edge, v0, vf, tau), t_edge, vf, tol)
    assert measured == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("v, expected", [
    ([1, 0, 0.5, 0, 0.3, 0.05, 0], 4.8),             # small glitch last
    ([1, 0, 0.3, 0, 0.5, 0.05, 0], 4 + 0.4 / 0.45),  # large glitch last
    ([1, 0, 0.5, 0, -0.3, -0.05, 0], 4.8),           # last exit below the band
])
def test_settle_last_exit(v, expected):
    t = np.arange(7.0) + 10
    assert lm.settle_time(t, v, 10.0, 0.0, 0.1) == pytest.approx(expected)


def test_settle_inside_at_edge():
    assert lm.settle_time([0, 1, 2], [1, 0, 0], 1.0, 0.0, 0.1) == 0.0


@pytest.mark.parametrize("v, t_edge", [
    ([1, 0.5, 0.2], 0.0),   # never settles
    ([1, 0, 0], -1.0),      # edge before the record
    ([1, 0, 0], 3.0),       # edge after the record
])
def test_settle_rejects(v, t_edge):
    with pytest.raises(lm.MeasureError):
        lm.settle_time([0, 1, 2], v, t_edge, 0.0, 0.1)


def second_order(t, v0, vf, zeta, omega):
    damped = omega * math.sqrt(1 - zeta ** 2)
    envelope = np.exp(-zeta * omega * t)
    shape = np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t)
    return vf - (vf - v0) * envelope * shape


@pytest.mark.parametrize("v0, vf", [(0.0, 1.0), (1.5, 0.5)])
def test_overshoot_second_order(v0, vf):
    zeta = 0.3
    t = np.linspace(0, 20e-9, 20001)
    v = second_order(t, v0, vf, zeta, 2 * math.pi * 0.5e9)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert lm.overshoot_pct(t, v, 0.0, v0, vf) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("v, expected", [
    ([0, 1.3, 1.0, 1.1, 1.0], 30.0),
    ([0, 1.1, 1.0, 1.3, 1.0], 30.0),
    ([0, -0.5, 1.0, 1.05, 1.0], 5.0),   # dip against the step is not overshoot
    ([0, 0.5, 0.9, 0.99, 1.0], 0.0),
])
def test_overshoot_picks_largest(v, expected):
    assert lm.overshoot_pct(np.arange(5.0), v, 0.0, 0.0, 1.0) == pytest.approx(expected)


def test_overshoot_ignores_before_edge():
    v = [2.0, 0.0, 0.5, 1.0, 1.0]
    assert lm.overshoot_pct(np.arange(5.0), v, 1.0, 0.0, 1.0) == 0.0


def test_overshoot_zero_step():
    with pytest.raises(lm.MeasureError):
        lm.overshoot_pct([0, 1, 2], [0, 1, 1], 0.0, 1.0, 1.0)


# LINEARITY

def test_inl_parabola():
    x = np.arange(5.0)
    assert lm.inl_pct(x, x ** 2) == pytest.approx(12.5)  # fit 4x - 2, residual 2, span 16


@pytest.mark.parametrize("bend, expected", [
    ([0, 0.5, 0, -0.2, 0], 0.37 / 3.72 * 100),
    ([0, -0.2, 0, 0.5, 0], 0.37 / 4.28 * 100),
    ([0, -0.5, 0, 0.2, 0], 0.37 / 4.28 * 100),  # worst residual negative
])
def test_inl_worst_residual(bend, expected):
    x = np.arange(5.0)
    assert lm.inl_pct(x, x + np.array(bend)) == pytest.approx(expected)
    assert lm.inl_pct(x[::-1], (x + np.array(bend))[::-1]) == pytest.approx(expected)


@pytest.mark.parametrize("x, y", [
    ([0, 1], [0, 1]),
    ([0, 1, 2], [0.1, 0.1, 0.1]),
    ([1, 1, 1], [0, 1, 2]),
])
def test_inl_rejects(x, y):
    with pytest.raises(lm.MeasureError):
        lm.inl_pct(x, y)


# NOISE

def test_rss_and_ktc():
    assert lm.rss([3, -4]) == pytest.approx(5)
    assert lm.ktc_uv(1e-15, 26.85) == pytest.approx(2035.18, rel=1e-4)  # 300 K, 1 fF
    assert lm.ktc_uv(4e-15, 26.85) == pytest.approx(2035.18 / 2, rel=1e-4)


# COMMAND LINE

def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}


def test_cli_settle_ngspice_rc():
    result = run_tool("settle", HERE / "cases" / "rc_step.txt", "--edge", 2e-9,
                      "--final", 1, "--tol", 1e-3, "--start", 0, "--name", "col")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["col_ns"] == pytest.approx(math.log(1000), rel=0.01)  # tau = 1 ns
    assert values["col_overshoot_pct"] == 0.0


def test_cli_inl(tmp_path):
    t = np.linspace(0, 4e-6, 5)
    path = write_wrdata(tmp_path / "ramp.txt", t, 0.5 + (np.arange(5.0) ** 2) * 1e-3, t)
    result = run_tool("inl", path, "--from", 0, "--to", 4e-6)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"inl_pct": 12.5, "fs_mv": 16.0})


@pytest.mark.parametrize("text", [None, "", "0 1\n1e-9 x\n", "0 1 2\n1e-9 3 4\n", "0 1\n1e-9 0.5\n"])
def test_cli_fails_without_figures(tmp_path, text):
    path = tmp_path / "bad.txt"
    if text is not None:
        path.write_text(text)
    for args in (["settle", path, "--edge", 0, "--final", 0, "--tol", 0.1, "--start", 1],
                 ["inl", path, "--from", 0, "--to", 1e-9]):
        result = run_tool(*args)
        assert result.returncode != 0
        assert "=" not in result.stdout
        assert result.stderr.strip()


# LEVEL WINDOW AND STROBES

def test_inl_level_window_cuts_at_levels(tmp_path):
    # The level falls 1 V/us from 2 V; the output bends only outside 0.1 to 0.6 V below.
    t = np.linspace(0, 1e-6, 2001)
    level = 2.0 - t * 1e6
    out = 1.0 - 0.8 * t * 1e6
    out = np.where(level > 1.9, out + 0.05 * (level - 1.9), out)
    path = write_wrdata(tmp_path / "w.txt", t, out, level)
    result = run_tool("inl", path, "--span", 0.5, "--skip", 0.1)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["inl_pct"]) < 0.05
    assert float(figures["fs_mv"]) == pytest.approx(400, rel=1e-3)


def test_inl_level_window_short_swing_fails(tmp_path):
    t = np.linspace(0, 1e-6, 101)
    path = write_wrdata(tmp_path / "w.txt", t, t, 2.0 - 0.3e6 * t)
    result = run_tool("inl", path, "--span", 0.5)
    assert result.returncode != 0 and result.stdout == ""


def test_inl_span_needs_level_vector(tmp_path):
    t = np.linspace(0, 1e-6, 101)
    path = write_wrdata(tmp_path / "w.txt", t, t)
    result = run_tool("inl", path, "--span", 0.5)
    assert result.returncode != 0 and result.stdout == ""


def strobe_record(edges, taus, t_end):
    # Each edge starts a decay from 45 mV off towards a new settled value.
    t = np.linspace(0, t_end, 200001)
    v = np.full_like(t, 2.0)
    level = 2.0
    for edge, tau in zip(edges, taus):
        after = t >= edge
        start = level - 0.1
        level = level - 0.055
        v[after] = level + (start - level) * np.exp(-(t[after] - edge) / tau)
    return t, v


@pytest.mark.parametrize("taus", [(20e-9, 50e-9), (50e-9, 20e-9)])
def test_strobes_each_edge(tmp_path, taus):
    edges = (1e-6, 3e-6)
    t, v = strobe_record(edges, taus, 5e-6)
    path = write_wrdata(tmp_path / "w.txt", t, v)
    result = run_tool("strobes", path, "--edges", "1e-6,3e-6", "--hold", 1.5e-6, "--tol", 0.5e-3)
    assert result.returncode == 0, result.stderr
    values = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()]
    assert all(line.startswith("strobe_ns = ") for line in result.stdout.splitlines())
    expected = [tau * math.log(0.045 / 0.5e-3) * 1e9 for tau in taus]
    assert values == pytest.approx(expected, rel=0.01)


def test_strobes_hold_past_record_fails(tmp_path):
    t, v = strobe_record((1e-6,), (20e-9,), 2e-6)
    path = write_wrdata(tmp_path / "w.txt", t, v)
    result = run_tool("strobes", path, "--edges", "1e-6", "--hold", 1.5e-6, "--tol", 0.5e-3)
    assert result.returncode != 0 and result.stdout == ""


def test_strobes_garbled_edges_fail(tmp_path):
    t, v = strobe_record((1e-6,), (20e-9,), 3e-6)
    path = write_wrdata(tmp_path / "w.txt", t, v)
    result = run_tool("strobes", path, "--edges", "1e-6,x", "--hold", 1e-6, "--tol", 0.5e-3)
    assert result.returncode != 0 and result.stdout == ""


def ringing(t, edge, zeta):
    wn = 2 * math.pi * 20e6
    wd = wn * math.sqrt(1 - zeta * zeta)
    x = np.clip(t - edge, 0, None)
    return 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(wd * x))


def test_strobes_overshoot_of_ringing_step(tmp_path):
    # A node that first dips 10 mV against the step, then rises 40 mV with a 30% peak.
    t = np.linspace(0, 3e-6, 300001)
    edge, zeta = 1e-6, 0.358
    x = np.clip(t - edge, 0, None) / 2e-9
    v = 1.5 + 0.04 * ringing(t, edge, zeta) - 0.01 * x * np.exp(1 - x)
    path = write_wrdata(tmp_path / "w.txt", t, v)
    result = run_tool("strobes", path, "--edges", "1e-6", "--hold", 1.5e-6, "--tol", 0.5e-3,
                      "--name", "step", "--overshoot", "overshoot_pct")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    peak = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta * zeta))
    assert float(figures["overshoot_pct"]) == pytest.approx(peak, rel=0.01)
    assert peak == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_overshoots_each_window(sign):
    # A clean step, then a ringing one; each window sees only its own edge.
    t = np.linspace(0, 4e-6, 40001)
    v = 2.0 + sign * 0.01 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 20e-9))
    v = v + sign * 0.01 * ringing(t, 2e-6, 0.5)
    values = lm.step_overshoots(t, v, [2e-6, 1e-6], 0.9e-6)
    peak = 100 * math.exp(-0.5 * math.pi / math.sqrt(0.75))
    assert values[0] == pytest.approx(0, abs=0.01)
    assert values[1] == pytest.approx(peak, rel=0.01)


def test_step_overshoot_without_step_fails():
    t = np.linspace(0, 2e-6, 101)
    with pytest.raises(lm.MeasureError):
        lm.step_overshoots(t, np.ones_like(t), [0.5e-6], 1e-6)


# RUN TIME

def test_cpu_takes_last_analysis_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.5\nnoise\nTotal analysis time (seconds) = 12.25 \n")
    result = run_tool("cpu", log)
    assert result.returncode == 0 and result.stdout.strip() == "cpu_s = 12.25"
    log.write_text("Total analysis time (seconds) = 12.25\nTotal analysis time (seconds) = 1.5\n")
    assert run_tool("cpu", log).stdout.strip() == "cpu_s = 1.5"


@pytest.mark.parametrize("text", ["", "Total elapsed time (seconds) = 3\n", "Total analysis time (seconds) = x\n"])
def test_cpu_fails_without_time(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    result = run_tool("cpu", log)
    assert result.returncode != 0 and result.stdout == ""


def test_cpu_missing_log(tmp_path):
    result = run_tool("cpu", tmp_path / "absent.log")
    assert result.returncode != 0 and result.stdout == ""


# LCG NOISE

def test_noise_parts_known_answer():
    parts = lm.lcg_noise_uv(3e-4, 1e-13, 1.0, 5e-4, 4e-14, 105)
    reset = math.sqrt(2 * 1.380649e-23 * 378.15 / 1e-13) * 1e6
    bottom = math.sqrt(2) * 500 * 0.4
    assert parts["read_uv"] == pytest.approx(300)
    assert parts["reset_uv"] == pytest.approx(reset, rel=1e-4)
    assert parts["bottom_uv"] == pytest.approx(bottom, rel=1e-4)
    assert parts["lcg_uv"] == pytest.approx(math.sqrt(300 ** 2 + reset ** 2 + bottom ** 2), rel=1e-4)


def test_noise_gain_scales_sampled_terms():
    half = lm.lcg_noise_uv(3e-4, 1e-13, 0.5, 5e-4, 4e-14, 27)
    full = lm.lcg_noise_uv(3e-4, 1e-13, 1.0, 5e-4, 4e-14, 27)
    assert half["reset_uv"] == pytest.approx(full["reset_uv"] / 2)
    assert half["bottom_uv"] == pytest.approx(full["bottom_uv"] / 2)
    assert half["read_uv"] == full["read_uv"]


def test_noise_cs_above_c_on_fails():
    with pytest.raises(lm.MeasureError):
        lm.lcg_noise_uv(3e-4, 1e-13, 1.0, 5e-4, 2e-13, 27)


# CODES

def ratio_log(ratios):
    return "".join(f"code_ratio = {code} {ratio}\n" for code, ratio in ratios.items())


def test_best_code_nearest_either_side():
    below = {code: 1.40 + 0.02 * code for code in range(16)}   # 1.60 at code 10
    assert lm.best_code(below) == 10
    shifted = {code: ratio + 0.012 for code, ratio in below.items()}   # 1.592 at 9, 1.612 at 10
    assert lm.best_code(shifted) == 9
    shifted = {code: ratio - 0.012 for code, ratio in below.items()}   # 1.588 at 10, 1.608 at 11
    assert lm.best_code(shifted) == 11


def test_best_code_order_does_not_matter():
    ratios = {code: 1.45 + 0.013 * code for code in range(16)}
    backwards = dict(reversed(list(ratios.items())))
    assert lm.best_code(ratios) == lm.best_code(backwards) == 12


def test_code_ratios_reads_every_code():
    ratios = {code: 1.4 + 0.015 * code for code in range(16)}
    assert lm.code_ratios(ratio_log(ratios)) == pytest.approx(ratios)


@pytest.mark.parametrize("text", [
    ratio_log({code: 1.5 for code in range(15)}),                          # a code missing
    ratio_log({code: 1.5 for code in range(16)}).replace("1.5\n", "x\n", 1),  # garbled
    ratio_log({code: (-1.5 if code == 3 else 1.5) for code in range(16)}),   # a failed measure
    "",
])
def test_code_ratios_rejects(text):
    with pytest.raises(lm.MeasureError):
        lm.code_ratios(text)


# INL WINDOW AFTER THE RESET

def dipped_ramp(dip_level):
    # Level held at 2.0 V in reset, a dip at 0.1 us, then a 50 mV/us fall from 1 us.
    # The output is x + 0.03 x^2 over the window (x from -1 to 1), whose INL is
    # 2/3 of 0.03 over a span of 2, or 1.0 %.
    t = np.linspace(0, 14e-6, 14001)
    level = np.where(t < 1e-6, 2.0, 2.0 - 0.05e6 * (t - 1e-6))
    level = np.where((t >= 0.1e-6) & (t < 0.15e-6), dip_level, level)
    x = (np.maximum(t, 1e-6) - 6.2e-6) / 5e-6
    return t, x + 0.03 * x * x, level


def test_inl_window_skips_dip_inside_reset(tmp_path):
    # Before the window was made contiguous, the dip's samples joined the fit and the
    # same record read about 9 %.
    t, out, level = dipped_ramp(1.985)
    path = write_wrdata(tmp_path / "w.txt", t, out, level)
    result = run_tool("inl", path, "--span", 0.5, "--skip", 0.01)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["inl_pct"]) == pytest.approx(1.0, abs=0.02)
    assert float(figures["fs_mv"]) == pytest.approx(2000, rel=1e-3)


def test_inl_window_is_the_fall():
    t, _, level = dipped_ramp(1.985)
    mask = lm.level_window(level, 0.01, 0.5)
    assert t[mask][0] == pytest.approx(1.2e-6, abs=2e-9)
    assert t[mask][-1] == pytest.approx(11.2e-6, abs=2e-9)
    assert not mask[(t > 0.05e-6) & (t < 0.2e-6)].any()


# STROBES OVER THE RANGE

def strobe_range_record(taus, t_end):
    # Strobes every 2 us from 1 us, each 45 mV from a settled level 55 mV below the last.
    edges = [1e-6 + 2e-6 * k for k in range(len(taus))]
    t, v = strobe_record(edges, taus, t_end)
    control = np.zeros_like(t)
    for edge in edges:
        control[(t >= edge) & (t < edge + 1.2e-6)] = 3.3
    return t, v, control, edges


@pytest.mark.parametrize("taus", [
    (10e-9,) * 8 + (20e-9, 40e-9, 80e-9),
    (40e-9,) * 8 + (20e-9, 10e-9, 80e-9),
])
def test_range_judges_strobes_inside(tmp_path, taus):
    t, v, control, _ = strobe_range_record(taus, 24e-6)
    path = write_wrdata(tmp_path / "w.txt", t, v, control)
    result = run_tool("range", path, "--top-at", 0.5e-6, "--span", 0.5, "--last", 0.05,
                      "--hold", 1e-6, "--tol", 0.5e-3)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    times = [float(line.split(" = ")[1]) for line in lines if line.startswith("strobe_ns = ")]
    figures = dict(line.split(" = ") for line in lines if not line.startswith("strobe_ns = "))

    # Nine strobes settle within 0.5 V (the ninth 495 mV down); the tenth and eleventh do not.
    expected = [tau * math.log(0.045 / 0.5e-3) * 1e9 for tau in taus[:9]]
    assert times == pytest.approx(expected, rel=0.01)
    assert float(figures["strobe_count"]) == 9
    assert float(figures["strobe_deepest_mv"]) == pytest.approx(495, abs=0.5)

    # Each strobe's node sits at the last settled level, 55 mV above the new one.
    starts = [float(line.split(" = ")[1]) for line in lines if line.startswith("strobe_start_mv = ")]
    assert starts == pytest.approx([55.0] * 9, abs=0.1)


def test_range_start_below_the_settled_level(tmp_path):
    # In the microsecond before each strobe the node falls 80 mV, and the strobe settles it
    # 55 mV below the last level. 5 ns before the edge it sits 24.6 mV below that level.
    edges = [1e-6 + 2e-6 * k for k in range(11)]
    t = np.linspace(0, 24e-6, 200001)
    v = np.full_like(t, 2.0)
    control = np.zeros_like(t)
    level = 2.0
    for edge in edges:
        drift = (t >= edge - 1e-6) & (t < edge)
        v[drift] = level - 0.08 * (t[drift] - edge + 1e-6) / 1e-6
        after = t >= edge
        start, level = level - 0.08, level - 0.055
        v[after] = level + (start - level) * np.exp(-(t[after] - edge) / 20e-9)
        control[(t >= edge) & (t < edge + 0.8e-6)] = 3.3
    path = write_wrdata(tmp_path / "w.txt", t, v, control)
    result = run_tool("range", path, "--top-at", 0.5e-6, "--span", 0.5, "--last", 0.05,
                      "--hold", 0.9e-6, "--tol", 0.5e-3)
    assert result.returncode == 0, result.stderr
    starts = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()
              if line.startswith("strobe_start_mv = ")]
    assert len(starts) == 9
    assert starts == pytest.approx([-24.6] * 9, abs=0.1)


def test_range_short_of_the_bottom_fails(tmp_path):
    t, v, control, _ = strobe_range_record((10e-9,) * 8, 18e-6)
    path = write_wrdata(tmp_path / "w.txt", t, v, control)
    result = run_tool("range", path, "--top-at", 0.5e-6, "--span", 0.5, "--last", 0.05,
                      "--hold", 1e-6, "--tol", 0.5e-3)
    assert result.returncode != 0 and result.stdout == ""
    assert "short of the last 50 mV" in result.stderr


@pytest.mark.parametrize("vectors", ["one", "flat"])
def test_range_needs_a_strobe_control(tmp_path, vectors):
    t, v, control, _ = strobe_range_record((10e-9,) * 10, 22e-6)
    path = tmp_path / "w.txt"
    if vectors == "one":
        write_wrdata(path, t, v)
    else:
        write_wrdata(path, t, v, np.full_like(t, 3.3))
    result = run_tool("range", path, "--top-at", 0.5e-6, "--span", 0.5, "--last", 0.05,
                      "--hold", 1e-6, "--tol", 0.5e-3)
    assert result.returncode != 0 and result.stdout == ""


def test_rising_edges_ignores_falling_ones():
    t = np.linspace(0, 10e-6, 10001)
    control = np.where(((t > 1e-6) & (t < 3e-6)) | (t > 6e-6), 1.8, 0.0)
    control[0] = 1.8
    edges = lm.rising_edges(t, control)
    assert edges == pytest.approx([1e-6, 6e-6], abs=2e-9)


# TRIM STEPS

def ratio_curve(steps):
    ratios, value = {}, 1.45
    for code in range(16):
        ratios[code] = value
        if code < 15:
            value += steps[code]
    return ratios


@pytest.mark.parametrize("where", [0, 14])
def test_steps_largest_in_lsb(where):
    # Fourteen steps of 0.01 and one of 0.04: mean LSB 0.18/15 = 0.012, largest 3.33 LSB.
    steps = [0.01] * 15
    steps[where] = 0.04
    largest, rising = lm.code_steps(ratio_curve(steps))
    assert largest == pytest.approx(0.04 / 0.012, rel=1e-9)
    assert rising


@pytest.mark.parametrize("where", [3, 12])
def test_steps_non_monotonic(where):
    # A step of -0.02 is the largest in size: mean LSB 0.12/15 = 0.008, so 2.5 LSB.
    steps = [0.01] * 15
    steps[where] = -0.02
    largest, rising = lm.code_steps(ratio_curve(steps))
    assert largest == pytest.approx(0.02 / 0.008, rel=1e-9)
    assert not rising


def test_steps_command_reads_the_log(tmp_path):
    steps = [0.01] * 15
    steps[7] = 0.025
    text = "".join(f"code_ratio = {code} {ratio:.6f}\n" for code, ratio in ratio_curve(steps).items())
    path = tmp_path / "run.log"
    path.write_text(text)
    result = run_tool("steps", path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["largest_step_lsb"]) == pytest.approx(0.025 / (0.165 / 15), rel=1e-4)
    assert figures["monotonic"] == "1"


@pytest.mark.parametrize("offset, best", [(1.506, 9), (1.494, 11)])
def test_steps_command_best_code_either_side(tmp_path, offset, best):
    # 1.506 + 0.01 code: 1.596 at code 9 lies nearer than 1.606 at 10. 1.494 + 0.01 code:
    # 1.604 at code 11 lies nearer than 1.594 at 10, so neither side always wins.
    text = "".join(f"code_ratio = {code} {offset + 0.01 * code:.6f}\n" for code in range(16))
    path = tmp_path / "run.log"
    path.write_text(text)
    result = run_tool("steps", path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["best_code"] == str(best)


@pytest.mark.parametrize("text", [
    "".join(f"code_ratio = {code} 1.5\n" for code in range(15)),
    "".join(f"code_ratio = {code} {1.7 - 0.01 * code}\n" for code in range(16)),
    "code_ratio = 3 x\n",
    "",
])
def test_steps_command_rejects(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    result = run_tool("steps", path)
    assert result.returncode != 0 and result.stdout == ""


# SEARCH PASSES

@pytest.mark.parametrize("first, second, expected", [(6, 7, "0"), (0, 7, "1"), (7, 15, "1")])
def test_passes_at_code_end(tmp_path, first, second, expected):
    path = tmp_path / "run.log"
    path.write_text(f"pass1_code = {first}\npass2_code = {second}\n")
    result = run_tool("passes", path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"pass_at_end = {expected}"


@pytest.mark.parametrize("text", ["pass1_code = 6\n", "pass1_code = 6\npass2_code = 16\n",
                                  "pass1_code = 6\npass2_code = 2.5\n", "pass1_code = x\npass2_code = 3\n"])
def test_passes_rejects(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    result = run_tool("passes", path)
    assert result.returncode != 0 and result.stdout == ""


# HCG READ

def hcg_log(points):
    return "".join(f"hcg_point = {level} {hcg} {spill} {step}\n" for level, hcg, spill, step in points)


def test_hcg_gain_and_inl_known(tmp_path):
    # 50 uV/e- over 4000 electrons with a bow of 0.03 in x = -1..1 (INL 1.0 %), and a
    # 40 mV offset. CSX moves 0.05 mV over the well; FD steps -5 mV at most.
    levels = np.linspace(0, 1, 81)
    x = 2 * levels - 1
    hcg_mv = 40 + 100 * (1 + x + 0.03 * x * x)
    points = [(level, value, 0.1 + 0.05 * level, -3 - 2 * level) for level, value in zip(levels, hcg_mv)]
    path = tmp_path / "run.log"
    path.write_text(hcg_log(points))
    result = run_tool("hcg", path, "--electrons", 4000, "--spill", 0.1)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["hcg_uv_per_e"] == pytest.approx(50, rel=1e-3)
    assert figures["hcg_inl_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["hcg_well_e"] == pytest.approx(4000)
    assert figures["hcg_offset_mv"] == pytest.approx(40 + 100 * 0.03, rel=1e-9)
    assert figures["hcg_sg_step_mv"] == pytest.approx(5, rel=1e-6)


def test_hcg_well_ends_at_the_spill():
    # A straight 10 mV per level until level 4, where charge starts to move CSX and the
    # HCG signal stops growing; the fit must stop at level 4 and read no bow.
    points = [(level, 10.0 * min(level, 4) + (0.5 if level > 4 else 0), 0.2 * max(level - 4, 0), -1.0)
              for level in range(9)]
    figures = lm.hcg_figures(points, 100, 0.1)
    assert figures["hcg_well_e"] == 400
    assert figures["hcg_uv_per_e"] == pytest.approx(100, rel=1e-9)
    assert figures["hcg_inl_pct"] == pytest.approx(0, abs=1e-9)


def test_hcg_coupling_is_not_spill():
    # CSX follows the photodiode by 0.3 mV a level through coupling; charge spills only
    # past level 6, 0.4 mV a level on top. The well must end at level 6, not at level 1.
    points = [(level, 10.0 * level, 0.3 * level + 0.4 * max(level - 6, 0), -1.0) for level in range(10)]
    assert lm.hcg_figures(points, 100, 0.1)["hcg_well_e"] == 600


@pytest.mark.parametrize("order", [1, -1])
def test_hcg_worst_step_either_order(order):
    steps = [-2.0, 7.0, -9.0, 1.0][::order]
    points = [(level, 10.0 * level, 0.0, step) for level, step in zip((0, 1, 2, 3), steps)]
    assert lm.hcg_figures(points, 100, 0.1)["hcg_sg_step_mv"] == 9.0


@pytest.mark.parametrize("text", [
    "",
    hcg_log([(0, 1, 0, 0), (1, 2, 0, 0)]),
    hcg_log([(0.5, 1, 0, 0), (1, 2, 0, 0), (2, 3, 0, 0)]),
    hcg_log([(0, 1, 0, 0), (1, 2, 0, 0), (1, 3, 0, 0)]),
    hcg_log([(0, 1, 0, 0), (1, 2, 0, 0), (2, 3, 0.5, 0)]),
    "hcg_point = 0 1 0\nhcg_point = 1 2 0 0\nhcg_point = 2 3 0 0\n",
    "hcg_point = 0 1 0 x\nhcg_point = 1 2 0 0\nhcg_point = 2 3 0 0\n",
    hcg_log([(0, 5, 0, 0), (1, 5, 0, 0), (2, 5, 0, 0)]),
])
def test_hcg_rejects(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    result = run_tool("hcg", path, "--electrons", 4000, "--spill", 0.1)
    assert result.returncode != 0 and result.stdout == ""
