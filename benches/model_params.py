#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

import codes
import lofic_measure as measure

BENCHES = Path(__file__).resolve().parent
ELECTRON = 1.602176634e-19  # C, exact since SI 2019
CODES = range(16)

# Windows of the core deck's charge run: the 5 units step at 1.4 us and the 8 at
# 1.7 us, both with CSY clamped, and RST returns at 2 us.
IDLE_WINDOW = (1.1e-6, 1.38e-6)
GROUP5_WINDOW = (1.38e-6, 1.68e-6)
GROUP8_WINDOW = (1.68e-6, 1.98e-6)

# The pixel deck's exposures last 4 us from 1.5 us.
EXPOSURE = (1.5e-6, 5.5e-6)


# READING

def numbered_lines(text, name, width):
    """The numbers after `name =` on each line of a log that carries them, as tuples."""
    rows = []
    for line in text.splitlines():
        key, equals, rest = line.partition("=")
        if not equals or key.strip() != name:
            continue
        try:
            row = tuple(float(word) for word in rest.split())
        except ValueError:
            raise measure.MeasureError(f"garbled line {line.strip()!r}") from None
        if len(row) != width or not all(math.isfinite(value) for value in row):
            raise measure.MeasureError(f"garbled line {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise measure.MeasureError(f"the log has no {name} lines")
    return rows


def integral(t, v, start, stop):
    """Trapezoidal integral of v over [start, stop], with both ends interpolated."""
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError(f"the window {start:g} to {stop:g} s is outside the record")
    inside = (t > start) & (t < stop)
    cut_t = np.concatenate(([start], t[inside], [stop]))
    cut_v = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(np.diff(cut_t) * (cut_v[1:] + cut_v[:-1]) / 2))


def line_fit(x, y):
    if len(x) < 3:
        raise measure.MeasureError(f"a line fit needs at least 3 points, got {len(x)}")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


# CORE

def core_drops(text):
    """{code: (csx_off, csx_on, col_off, col_on)} from the `code_drops` lines, in V."""
    drops = {}
    for row in numbered_lines(text, "code_drops", 5):
        code = int(row[0])
        if row[0] != code or code not in CODES:
            raise measure.MeasureError(f"code_drops for code {row[0]:g}")
        if not all(0.01 < value < 1.0 for value in row[1:]):
            raise measure.MeasureError(f"code {code} has drops {row[1:]}, outside 10 mV to 1 V")
        drops[code] = row[1:]
    if sorted(drops) != list(CODES):
        raise measure.MeasureError(f"the log holds drops for codes {sorted(drops)}, not 0 to 15")
    return drops


def reset_levels(text):
    """CSX's and COL's feedback-off reset levels, means over the `code_levels` lines."""
    rows = numbered_lines(text, "code_levels", 4)
    if len(rows) != 16:
        raise measure.MeasureError(f"the log holds {len(rows)} reset levels, not 16")
    return float(np.mean([row[1] for row in rows])), float(np.mean([row[3] for row in rows]))


def injected_charges(t, current):
    """Charge each group takes off CSX with CSX held, in C, and the probe's idle charge.

    The probe's current counts into its positive terminal, so charge pulled off CSX
    shows as a negative integral.
    """
    idle = -integral(t, current, *IDLE_WINDOW)
    five = -integral(t, current, *GROUP5_WINDOW)
    eight = -integral(t, current, *GROUP8_WINDOW)
    if not five > 0 or not eight > 0:
        raise measure.MeasureError(f"the groups moved {five:g} C and {eight:g} C; both must pull CSX down")
    if abs(idle) > 0.01 * five:
        raise measure.MeasureError(f"the probe took {idle:g} C while nothing stepped, over 1 % of the 5 units")
    return five, eight, idle


def core_params(drops, five, eight):
    """q_unit, c_off and c_on at each code, and the follower's gain, from the core deck.

    One q_unit serves both groups, the mean over all 13 units, so that c_on over c_off
    equals the injected ratio that the calibration sees; the groups' own share is
    returned beside it.
    """
    q_unit = (five + eight) / 13
    csx_off = np.array([drops[code][0] for code in CODES])
    csx_on = np.array([drops[code][1] for code in CODES])
    col = np.array([drops[code][2:] for code in CODES]).ravel()
    csx = np.array([drops[code][:2] for code in CODES]).ravel()
    params = {
        "q_unit": q_unit,
        "c_off": 5 * q_unit / float(np.mean(csx_off)),
        "gain_sf": float(np.sum(col * csx) / np.sum(csx * csx)),
    }
    for code in CODES:
        params[f"c_on_{code}"] = 8 * q_unit / csx_on[code]
    share = eight / five / 1.6
    return params, share


# COMPARATOR

def comparator_params(rows, vddl):
    """gain_share, offset and resolution from the comparator deck's `decision` lines.

    Each row is (nominal differential, CA's held drop, CB's held drop, pair voltage at
    LATCH, CMP). Rows 0 and 1 are the -20 and +20 mV ends, the rest a rising grid. CMP
    must be high while CB's drop exceeds CA's. On the grid the band runs from the
    lowest differential with CMP low to the highest with CMP high, in either order; the
    offset is the pair voltage at its middle, positive when it favours CMP high, and
    the resolution its half width at the pair. A clean trip leaves a band of one grid
    step, so the resolution is then half a step, a bound.
    """
    if len(rows) < 6:
        raise measure.MeasureError(f"the log holds {len(rows)} decisions, too few for the ends and a grid")
    held = [row[1] - row[2] for row in rows]
    high = [row[4] > vddl / 2 for row in rows]
    low_end, high_end = rows[0], rows[1]
    if not high[0] or high[1]:
        raise measure.MeasureError("CMP is not high at -20 mV and low at +20 mV; the comparator's sign or range is wrong")
    gain_share = (low_end[3] - high_end[3]) / (held[1] - held[0])
    if not 0 < gain_share <= 1:
        raise measure.MeasureError(f"gain_share {gain_share:g} lies outside 0 to 1")

    grid = list(range(2, len(rows)))
    if any(b <= a for a, b in zip([held[k] for k in grid], [held[k] for k in grid[1:]])):
        raise measure.MeasureError("the grid's held differentials do not rise")
    if not high[grid[0]] or high[grid[-1]]:
        raise measure.MeasureError("the band reaches an end of the grid")
    lowest_low = min(held[k] for k in grid if not high[k])
    highest_high = max(held[k] for k in grid if high[k])
    return {
        "gain_share": gain_share,
        "offset": gain_share * (lowest_low + highest_high) / 2,
        "resolution": gain_share * abs(lowest_low - highest_high) / 2,
    }


# PIXEL

def fd_capacitance(rows, gain_sf, seconds=EXPOSURE[1] - EXPOSURE[0]):
    """c_fd from two dim HCG reads: (light, COL drop) rows, light in A over the exposure."""
    if len(rows) != 2:
        raise measure.MeasureError(f"the log holds {len(rows)} HCG reads, not 2")
    (light1, drop1), (light2, drop2) = rows
    charge = (light2 - light1) * seconds
    if not charge > 0 or not drop2 > drop1:
        raise measure.MeasureError(f"HCG reads {rows} do not rise with the light")
    return gain_sf * charge / (drop2 - drop1)


def spill(t, csx, light, start=EXPOSURE[0], stop=EXPOSURE[1]):
    """The photodiode's well and the capacitance that takes the spill, from one exposure.

    CSX follows the collected charge with a small coupling until the well fills and
    then falls with the spill. The well is where the two fitted lines meet: the first
    fifth of a femtocoulomb against the last 40 % of the exposure. Also returns the
    charge where CSX first leaves the first line by 0.1 mV, as the HCG bench reads it.
    """
    inside = (t >= start) & (t <= stop)
    charge = light * (t[inside] - start)
    level = csx[inside]
    total = light * (stop - start)
    early = charge <= 0.2e-15
    late = charge >= 0.6 * total
    early_slope, early_intercept = line_fit(charge[early], level[early])
    late_slope, late_intercept = line_fit(charge[late], level[late])
    if not late_slope < -5 * abs(early_slope):
        raise measure.MeasureError(f"CSX does not fall with the spill (slope {late_slope:g} V/C)")
    well = (early_intercept - late_intercept) / (late_slope - early_slope)
    if not 0.2e-15 < well < 0.6 * total:
        raise measure.MeasureError(f"the well {well:g} C falls outside the fitted ranges")
    apart = early_intercept + early_slope * charge - level > 0.1e-3
    onset = float(charge[np.flatnonzero(apart)[0]])
    return well, -1 / late_slope, onset


# BLOCK SIMULATIONS

def write_params(path, params):
    names = ["c_off", *(f"c_on_{code}" for code in CODES), "q_unit", "vrst", "gain_sf", "gain_share",
             "offset", "resolution", "c_fd", "pd_well"]
    lines = [f"{name} {params[name]:.9g}" for name in names]
    path.write_text("# lofic_column_model parameters, SI units\n" + "\n".join(lines) + "\n")


def measure_blocks(folder, vddl):
    """Runs the core, comparator and pixel decks in folder; returns the parameters and checks."""
    # CORE
    text = codes.run("model_core", BENCHES / "model_core.sp", folder)
    drops = core_drops(text)
    t, (current, _, _) = measure.read_wrdata(folder / "core_charge.dat")
    five, eight, idle = injected_charges(t, current)
    params, share = core_params(drops, five, eight)
    params["vrst"], col_reset = reset_levels(text)
    checks = {
        "q5_unit": five / 5,
        "q8_unit": eight / 8,
        "q_share_error_pct": (share - 1) * 100,
        "core_ratio": {code: 1.6 * drops[code][2] / drops[code][3] for code in CODES},
    }

    # COMPARATOR
    # The decision takes COL's reset level and the mean drop of the off phase.
    col_drop = float(np.mean([drops[code][2] for code in CODES]))
    deck = (BENCHES / "model_comparator.sp").read_text().splitlines()
    copy = folder / "model_comparator.in.sp"
    copy.write_text("\n".join([deck[0], f".param col_reset={col_reset:.6g} col_drop={col_drop:.6g}", *deck[1:]]) + "\n")
    text = codes.run("model_comparator", copy, folder)
    params.update(comparator_params(numbered_lines(text, "decision", 5), vddl))

    # PIXEL
    text = codes.run("model_pixel", BENCHES / "model_pixel.sp", folder)
    params["c_fd"] = fd_capacitance(numbered_lines(text, "hcg_read", 2), params["gain_sf"])
    light = numbered_lines(text, "spill_light", 1)[-1][0]
    t, (csx, _) = measure.read_wrdata(folder / "pixel_spill.dat")
    params["pd_well"], checks["c_spill"], checks["pd_onset"] = spill(t, csx, light)

    write_params(folder / "model.params", params)
    return params, checks


def figures(params, checks):
    """The parameters as printed figures, in the units a datasheet quotes."""
    lines = [("c_off_ff", params["c_off"] * 1e15)]
    lines += [(f"c_on_{code}_ff", params[f"c_on_{code}"] * 1e15) for code in CODES]
    lines += [
        ("q_unit_fc", params["q_unit"] * 1e15),
        ("q5_unit_fc", checks["q5_unit"] * 1e15),
        ("q8_unit_fc", checks["q8_unit"] * 1e15),
        ("q_share_error_pct", checks["q_share_error_pct"]),
        ("vrst_v", params["vrst"]),
        ("gain_sf", params["gain_sf"]),
        ("gain_share", params["gain_share"]),
        ("offset_mv", params["offset"] * 1e3),
        ("resolution_uv", params["resolution"] * 1e6),
        ("c_fd_ff", params["c_fd"] * 1e15),
        ("pd_well_e", params["pd_well"] / ELECTRON),
        ("pd_onset_e", checks["pd_onset"] / ELECTRON),
        ("c_spill_ff", checks["c_spill"] * 1e15),
    ]
    return [f"{name} = {value:.6g}" for name, value in lines]


def corner_vddl():
    """VDDL of signoff's corner, from its environment."""
    found = [value for name, value in os.environ.items() if name.upper() == "SIGNOFF_VDDL"]
    if not found:
        raise measure.MeasureError("SIGNOFF_VDDL is not set")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    params, checks = measure_blocks(folder, corner_vddl())
    print("\n".join(figures(params, checks)))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model_params.py: error: {error}", file=sys.stderr)
        sys.exit(1)
