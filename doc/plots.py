#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from dynamic_range import dynamic_range  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
LABELS = {"tt": "tt, 3.3 V, 27 C", "ss_cold": "ss, 3.135 V, -40 C", "ff_hot": "ff, 3.465 V, 105 C",
          "ss_hot": "ss, 3.135 V, 105 C"}
ELECTRON = 1.602176634e-19


def figures(path):
    """name = value lines of a log, the last value of each name."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def columns(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or len(data) < 10:
        raise ValueError(f"{path}: too few samples")
    return data


def small_figure():
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(out / name)
    plt.close(fig)


# RATIO AGAINST CODE
def ratio_curve(spec, out):
    fig, axis = small_figure()
    for corner in CORNERS:
        text = (spec / "core" / corner / "run.log").read_text()
        pairs = sorted((int(code), float(ratio)) for code, ratio in
                       re.findall(r"(?m)^code_ratio = (\d+) ([-+0-9.eE]+)\s*$", text))
        if [code for code, _ in pairs] != list(range(16)):
            raise ValueError(f"core/{corner}: not every code printed")
        axis.plot([c for c, _ in pairs], [r for _, r in pairs], "o-", ms=3, label=LABELS[corner])
    axis.axhline(1.6, color="k", lw=0.8, ls="--")
    axis.set_xlabel("Code (FE)")
    axis.set_ylabel("Injected ratio")
    axis.legend(fontsize=7)
    save(fig, out, "ratio_vs_code.png")


# EXTENDED CAPACITANCE
def extended_capacitance(spec, out, photocurrent=3.8e-9):
    fig, axis = small_figure()
    for corner in CORNERS:
        data = columns(spec / "inl" / corner / "inl.dat")
        time, csx = data[:, 2], data[:, 3]
        top = csx[0]
        slope = np.gradient(csx, time)
        keep = (slope < 0) & (top - csx > 0.01) & (top - csx < 0.5)
        depth = top - csx[keep]
        capacitance = photocurrent / -slope[keep]
        order = np.argsort(depth)
        kernel = np.ones(15) / 15
        smooth = np.convolve(capacitance[order], kernel, mode="valid")
        axis.plot(np.convolve(depth[order], kernel, mode="valid"), smooth * 1e15, label=LABELS[corner])
    axis.set_xlabel("CSX below its level at the reset release (V)")
    axis.set_ylabel("C_on, code 8 (fF)")
    axis.legend(fontsize=7)
    save(fig, out, "extended_capacitance.png")


# STROBE SETTLING
def strobe_settling(spec, out, corner="ss_cold"):
    data = columns(spec / "settle" / corner / "csx.dat")
    time, csx, fben = data[:, 0], data[:, 1], data[:, 3]
    rises = np.flatnonzero((fben[1:] > 0.5 * fben.max()) & (fben[:-1] <= 0.5 * fben.max()))
    if len(rises) < 2:
        raise ValueError("settle: no strobe edges")
    edge = rises[-1] + 1
    stop = np.searchsorted(time, time[edge] + 0.8e-6)
    final = csx[stop - 1]
    fig, axis = small_figure()
    axis.semilogy((time[edge:stop] - time[edge]) * 1e9, np.abs(csx[edge:stop] - final) * 1e3 + 1e-4)
    axis.axhline(0.5, color="k", lw=0.8, ls="--")
    axis.axvline(200, color="r", lw=0.8, ls=":")
    axis.set_xlabel("Time after the last strobe's edge (ns)")
    axis.set_ylabel("|CSX - settled| (mV)")
    axis.set_title(f"Last strobe at the bottom of the range, {LABELS[corner]}", fontsize=8)
    save(fig, out, "strobe_settling.png")


# SUPPLY SWEEP
def supply_sweep(sweep_csv, out):
    rows = list(csv.DictReader(open(sweep_csv)))
    if not rows:
        raise ValueError(f"{sweep_csv}: empty")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.4), dpi=110, sharex=True)
    for temp in sorted({row["temp"] for row in rows}, key=float):
        points = sorted((float(r["vdd2"]), r) for r in rows if r["temp"] == temp)
        ratio = [(v, float(r["ratio_model"])) for v, r in points if r["ratio_model"] not in ("", "nan")]
        strobe = [(v, float(r["strobe_ns"])) for v, r in points if r["strobe_ns"] not in ("", "nan")]
        if ratio:
            top.plot(*zip(*ratio), "o-", ms=3, label=f"{temp} C")
        if strobe:
            bottom.plot(*zip(*strobe), "o-", ms=3, label=f"{temp} C")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
        axis.axvspan(3.135, 3.465, color="g", alpha=0.08)
    top.axhline(1.6, color="k", lw=0.8, ls="--")
    top.set_ylabel("Trimmed ratio (model)")
    bottom.axhline(200, color="r", lw=0.8, ls=":")
    bottom.set_ylabel("Slowest strobe (ns)")
    bottom.set_xlabel("VDD2 (V)")
    top.legend(fontsize=7)
    save(fig, out, "supply_sweep.png")


# SNR ACROSS THE HCG-LCG TRANSITION
def snr(spec, out, corner="ff_hot", noise_corner="ff_hot_temp_105"):
    hcg = figures(spec / "hcg" / corner / "post.log")
    noise = figures(spec / "noise" / noise_corner / "post.log")
    inl = figures(spec / "inl" / corner / "post.log")
    hcg_gain = hcg["hcg_uv_per_e"] * 1e-6
    well = hcg["hcg_well_e"]
    lcg_full = inl["fs_mv"] * 1e-3
    # LCG gain at COL: the inl bench's photocurrent over COL's slope in mid-range.
    data = columns(spec / "inl" / corner / "inl.dat")
    time, col = data[:, 0], data[:, 1]
    middle = slice(len(time) // 4, 3 * len(time) // 4)
    slope_col = np.polyfit(time[middle], col[middle], 1)[0]
    lcg_gain = -slope_col / (3.8e-9 / ELECTRON)
    lcg_range = lcg_full / lcg_gain
    hcg_read = noise["read_uv"] * 1e-6 / hcg_gain
    lcg_read = noise["lcg_uv"] * 1e-6 / lcg_gain
    signal = np.logspace(0, math.log10(well + lcg_range), 400)
    read = np.where(signal <= well, hcg_read, lcg_read)
    ratio = signal / np.sqrt(signal + read ** 2)
    fig, axis = small_figure()
    axis.semilogx(signal, 20 * np.log10(ratio))
    axis.axvline(well, color="k", lw=0.8, ls="--")
    axis.set_xlabel("Signal (e-)")
    axis.set_ylabel("SNR (dB)")
    axis.set_title("105 C, from measured gains and read noise, with shot noise", fontsize=8)
    save(fig, out, "snr.png")
    dr_db, snr_db = dynamic_range(well, lcg_range, hcg_read, lcg_read)
    return {"hcg_well_e": well, "hcg_read_e": hcg_read, "lcg_read_e": lcg_read, "lcg_uv_per_e": lcg_gain * 1e6,
            "lcg_range_e": lcg_range, "dr_db": dr_db, "snr_db_at_well_lcg": snr_db}


def snr_text(found):
    """The DR and transition SNR as the datasheet prints them beside the plot."""
    return "\n".join([
        ".. Generated by doc/plots.py from a sign-off run's folders.",
        "",
        f"- Single-exposure dynamic range at 105 C (ff_hot): {found['dr_db']:.1f} dB, the LCG full scale",
        f"  ({found['lcg_range_e']:.4g} e, the inl bench's full scale over its LCG gain of"
        f" {found['lcg_uv_per_e']:.3g} uV/e) over the HCG read noise ({found['hcg_read_e']:.3g} e rms).",
        f"- SNR at the HCG to LCG transition at 105 C (ff_hot): {found['snr_db_at_well_lcg']:.1f} dB, the HCG well",
        f"  ({found['hcg_well_e']:.4g} e) read through LCG with its shot noise and the LCG read noise",
        f"  ({found['lcg_read_e']:.3g} e rms).",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run's folders")
    parser.add_argument("spec", type=Path, help="the run's spec folder, as build/signoff/lofic/spec")
    parser.add_argument("sweep_csv", type=Path, help="sweep.csv of make sweep-supply, or - to keep the last plot")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    args = parser.parse_args()
    spec, sweep_csv, out = args.spec, args.sweep_csv, args.out
    out.mkdir(parents=True, exist_ok=True)
    ratio_curve(spec, out)
    extended_capacitance(spec, out)
    strobe_settling(spec, out)
    if str(sweep_csv) == "-":
        print("note: supply_sweep.png kept from the last make sweep-supply", file=sys.stderr)
    else:
        supply_sweep(sweep_csv, out)
    found = snr(spec, out)
    (out / "snr.rst").write_text(snr_text(found))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
