import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))

import lofic_measure as lm  # noqa: E402
import model_params as mp  # noqa: E402

FEMTO = 1e-15


# CORE

def core_log(c_off=100 * FEMTO, q_unit=3 * FEMTO, gain=0.9, skip=None):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for code in range(16):
        if code == skip:
            continue
        csx_off = 5 * q_unit / c_off
        csx_on = 8 * q_unit / ((150 + code) * FEMTO)
        lines.append(f"code_drops = {code} {csx_off:.6g} {csx_on:.6g} {gain * csx_off:.6g} {gain * csx_on:.6g}")
        lines.append(f"code_levels = {code} 1.84 1.9 1.62")
    return "\n".join(lines)


def test_core_params_known_capacitances():
    drops = mp.core_drops(core_log())
    params, share = mp.core_params(drops, 15 * FEMTO, 24 * FEMTO)
    assert params["q_unit"] == pytest.approx(3 * FEMTO)
    assert params["c_off"] == pytest.approx(100 * FEMTO, rel=1e-5)
    assert params["c_on_0"] == pytest.approx(150 * FEMTO, rel=1e-5)
    assert params["c_on_15"] == pytest.approx(165 * FEMTO, rel=1e-5)
    assert params["gain_sf"] == pytest.approx(0.9, rel=1e-5)
    assert share == pytest.approx(1.0)


def test_core_ratio_is_capacitance_ratio():
    drops = mp.core_drops(core_log())
    params, _ = mp.core_params(drops, 15 * FEMTO, 24 * FEMTO)
    for code in range(16):
        injected = 1.6 * drops[code][2] / drops[code][3]
        assert params[f"c_on_{code}"] / params["c_off"] == pytest.approx(injected, rel=1e-5)


def test_group_share_off_target():
    drops = mp.core_drops(core_log())
    params, share = mp.core_params(drops, 15 * FEMTO, 26 * FEMTO)
    assert share == pytest.approx(26 / 15 / 1.6)
    assert params["q_unit"] == pytest.approx(41 / 13 * FEMTO)


def test_reset_levels():
    assert mp.reset_levels(core_log()) == pytest.approx((1.84, 1.62))


@pytest.mark.parametrize("text", [
    "",
    core_log(skip=7),
    core_log() + "\ncode_drops = 3 0.1 abc 0.1 0.1",
    core_log() + "\ncode_drops = 3 0.1 0.1 0.1",
    core_log(c_off=1 * FEMTO),
])
def test_core_drops_reject(text):
    with pytest.raises(lm.MeasureError):
        mp.core_drops(text)


def charge_record(five, eight, idle=0.0):
    t = np.linspace(0, 2e-6, 20001)
    current = np.zeros_like(t)
    current[(t > 1.2e-6) & (t < 1.3e-6)] = -idle / 0.1e-6
    current[(t > 1.40e-6) & (t < 1.41e-6)] = -five / 0.01e-6
    current[(t > 1.70e-6) & (t < 1.71e-6)] = -eight / 0.01e-6
    return t, current


def test_injected_charges():
    five, eight, idle = mp.injected_charges(*charge_record(15 * FEMTO, 24 * FEMTO))
    assert five == pytest.approx(15 * FEMTO, rel=1e-3)
    assert eight == pytest.approx(24 * FEMTO, rel=1e-3)
    assert idle == pytest.approx(0, abs=1e-20)


def test_injected_charges_wrong_sign():
    with pytest.raises(lm.MeasureError):
        mp.injected_charges(*charge_record(-15 * FEMTO, -24 * FEMTO))


def test_injected_charges_leaky_probe():
    with pytest.raises(lm.MeasureError):
        mp.injected_charges(*charge_record(15 * FEMTO, 24 * FEMTO, idle=1 * FEMTO))


# COMPARATOR

def decisions(trip, share=0.6, vddl=1.8, band=0.0):
    """The 24 rows of the comparator deck for a comparator that trips at `trip`.

    Inside band either side of the trip CMP alternates, as the latch does near its own trip.
    """
    def decide(diff, index):
        pair = share * (trip - diff)
        if abs(diff - trip) < band:
            level = vddl if index % 2 else 0.0
        else:
            level = vddl if diff < trip else 0.0
        return (diff, 0.15 + diff / 2, 0.15 - diff / 2, pair, level)

    diffs = [-0.02, 0.02] + [-1.5e-3 + k * 3e-3 / 21 for k in range(22)]
    return [decide(diff, index) for index, diff in enumerate(diffs)]


STEP = 3e-3 / 21


def test_comparator_offset_sign_and_share():
    # A trip at +0.5 mV of CA over CB keeps CMP high at equal drops: a positive offset.
    found = mp.comparator_params(decisions(0.5e-3), 1.8)
    assert found["gain_share"] == pytest.approx(0.6, rel=1e-6)
    assert found["offset"] == pytest.approx(0.3e-3, abs=0.6 * STEP)
    assert found["resolution"] == pytest.approx(0.6 * STEP / 2, rel=1e-6)


def test_comparator_negative_offset():
    found = mp.comparator_params(decisions(-0.4e-3, share=0.7), 1.8)
    assert found["offset"] == pytest.approx(-0.28e-3, abs=0.7 * STEP)


def test_comparator_erratic_band():
    found = mp.comparator_params(decisions(0.1e-3, band=0.5e-3), 1.8)
    assert found["offset"] == pytest.approx(0.06e-3, abs=0.6 * STEP)
    assert 0.6 * 0.35e-3 < found["resolution"] < 0.6 * 0.5e-3


def test_comparator_inverted():
    rows = [(row[0], row[1], row[2], -row[3], 1.8 - row[4]) for row in decisions(0.0)]
    with pytest.raises(lm.MeasureError):
        mp.comparator_params(rows, 1.8)


def test_comparator_trip_off_grid():
    with pytest.raises(lm.MeasureError):
        mp.comparator_params(decisions(2e-3), 1.8)


def test_comparator_short_log():
    with pytest.raises(lm.MeasureError):
        mp.comparator_params(decisions(0.0)[:4], 1.8)


# PIXEL

def test_fd_capacitance():
    seconds = 4e-6
    drop = lambda light: 0.01 + 0.9 * light * seconds / (6 * FEMTO)
    rows = [(0.02e-9, drop(0.02e-9)), (0.06e-9, drop(0.06e-9))]
    assert mp.fd_capacitance(rows, 0.9) == pytest.approx(6 * FEMTO, rel=1e-9)


def test_fd_capacitance_rejects_falling_reads():
    with pytest.raises(lm.MeasureError):
        mp.fd_capacitance([(0.02e-9, 0.05), (0.06e-9, 0.02)], 0.9)


def test_spill_well():
    light = 1e-9
    t = np.linspace(1.4e-6, 5.6e-6, 4201)
    charge = light * np.clip(t - 1.5e-6, 0, 4e-6)
    well, c_spill = 0.6 * FEMTO, 100 * FEMTO
    csx = 1.84 - 0.5e-3 * charge / FEMTO * 0.01 - np.maximum(charge - well, 0) / c_spill
    found, spill_capacitance, onset = mp.spill(t, csx, light)
    assert found == pytest.approx(well, rel=0.02)
    assert spill_capacitance == pytest.approx(c_spill, rel=0.02)
    assert well < onset < 1.1 * well


def test_spill_without_spill():
    t = np.linspace(1.4e-6, 5.6e-6, 4201)
    with pytest.raises(lm.MeasureError):
        mp.spill(t, 1.84 - 1e-3 * (t - 1.4e-6) / 4e-6, 1e-9)


# PARAMETER FILE

def test_write_params(tmp_path):
    params = {name: 1.0 for name in ["c_off", "q_unit", "vrst", "gain_sf", "gain_share", "offset", "resolution",
                                     "c_fd", "pd_well"]}
    params.update({f"c_on_{code}": 2e-13 + code * 1e-15 for code in range(16)})
    path = tmp_path / "model.params"
    mp.write_params(path, params)
    pairs = dict(line.split() for line in path.read_text().splitlines() if not line.startswith("#"))
    assert len(pairs) == 25 and float(pairs["c_on_15"]) == pytest.approx(2.15e-13)


def test_write_params_missing_name(tmp_path):
    with pytest.raises(KeyError):
        mp.write_params(tmp_path / "model.params", {"c_off": 1.0})


def test_missing_log_lines():
    with pytest.raises(lm.MeasureError):
        mp.numbered_lines("ngspice done\n", "decision", 5)
