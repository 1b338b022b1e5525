#!/usr/bin/env python3
import argparse
import csv
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Each temperature runs with its own corner's process, resistors, capacitors and VDDL.
CORNERS = (("ss_cold", -40), ("tt", 27), ("ff_hot", 105))
GRID = (2.6, 2.8, 3.0, 3.135, 3.3, 3.465, 3.6, 3.8, 4.0, 4.5)
STEP_LOW, FLOOR = 0.2, 1.8
STEP_HIGH, CEILING = 0.5, 5.5

# A point works while the model's search ends without CAL_FAIL within 1 LSB of the
# model's own best code, the trimmed ratio stays inside the ratio rows, and every strobe
# settles. The specification states the 200 ns strobe limit at the slow corner only, so
# a slower strobe is marked but does not stop the point.
RATIO_MIN, RATIO_MAX = 1.5, 1.7
STROBE_MAX = 200.0
CODE_ERROR_MAX = 1

CELLS = ["lofic_core", "lofic_pixel", "lofic_feedback", "lofic_injector", "lofic_sink", "lofic_vrst", "lofic_preamp",
         "lofic_latch", "lofic_levelshift", "sky130_fd_sc_hd__buf_2"]


class SweepError(Exception):
    pass


def configuration(out):
    """The sign-off configuration with a bench that runs the model alone at each point."""
    path = out / "sweep.toml"
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    path.write_text("\n".join([
        'include = "signoff/lofic.toml"',
        'name = "lofic_sweep"',
        "",
        "[[bench]]",
        'name = "model_point"',
        'command = "python3 benches/model.py --model-only"',
        f"cell = [{cells}]",
        "",
    ]))
    return path


def signoff_sim(config, benches, corner, points, jobs, out):
    at = ",".join(f"{vdd:g}" for vdd in points)
    command = ["signoff", "sim", str(config), *benches, "--corner", corner, "--at", f"vdd={at}", "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)


def figures(path):
    found = {}
    if not path.exists():
        return found
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan)\s*$", line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def last_error(folder):
    for name in ("command.log", "post.log", "run.log"):
        path = folder / name
        if path.exists():
            lines = [line.strip() for line in path.read_text().splitlines()
                     if re.search(r"error|fatal|failed|aborted|too small", line, re.I)]
            if lines:
                return lines[-1][:120]
    return "no figures"


def point_folder(spec, bench, corner, vdd):
    folders = [folder for folder in (spec / bench).glob(f"{corner}*vdd_*")
               if abs(float(re.search(r"vdd_([-0-9.]+)", folder.name)[1]) - vdd) < 1e-6]
    if len(folders) != 1:
        raise SweepError(f"{bench} at {corner}, {vdd:g} V: {len(folders)} run folders")
    return folders[0]


def judge(spec, corner, vdd):
    """One point's figures and its verdict."""
    row = {"corner": corner, "vdd2": vdd}
    model_dir = point_folder(spec, "model_point", corner, vdd)
    settle_dir = point_folder(spec, "settle", corner, vdd)
    model = figures(model_dir / "command.log")
    settle = figures(settle_dir / "post.log")
    reasons = []
    if "ratio_model" in model and "code_model" in model:
        row["code"] = int(model["code_model"][-1])
        row["best_code"] = int(model["code_best_model"][-1])
        row["cal_fail"] = int(model["cal_fail_model"][-1]) if "cal_fail_model" in model else 0
        row["ratio_model"] = model["ratio_model"][-1]
        if row["cal_fail"]:
            reasons.append("CAL_FAIL")
        if abs(row["code"] - row["best_code"]) > CODE_ERROR_MAX:
            reasons.append(f"code {row['code']} against best {row['best_code']}")
        if not RATIO_MIN <= row["ratio_model"] <= RATIO_MAX:
            reasons.append(f"ratio {row['ratio_model']:.3f}")
    else:
        reasons.append(f"model: {last_error(model_dir)}")
    if "strobe_ns" in settle:
        row["strobe_ns"] = max(settle["strobe_ns"])
    else:
        reasons.append(f"settle: {last_error(settle_dir)}")
    row["works"] = int(not reasons)
    row["reason"] = "; ".join(reasons)
    return row


def transistor_ends(spec, corner, vdd):
    folder = point_folder(spec, "cal", corner, vdd)
    found = figures(folder / "run.log")
    if "ratio" in found and "code" in found:
        return {"code_tr": int(found["code"][-1]), "ratio_tr": found["ratio"][-1],
                "cal_fail_tr": int(found.get("cal_fail", [0])[-1])}
    return {"error_tr": last_error(folder)}


def sweep(out, jobs):
    config = configuration(out)
    rows = []
    for corner, temp in CORNERS:
        points = list(GRID)
        done = []
        batch = points
        while batch:
            folder = out / f"{corner}_{len(done)}"
            signoff_sim(config, ["model_point", "settle"], corner, batch, jobs, folder)
            for vdd in batch:
                row = judge(folder / "spec", corner, vdd)
                row["temp"] = temp
                row["run"] = str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)
                done.append(row)
            batch = []
            low = min(done, key=lambda r: r["vdd2"])
            high = max(done, key=lambda r: r["vdd2"])
            if low["works"] and low["vdd2"] - STEP_LOW >= FLOOR - 1e-9:
                batch.append(round(low["vdd2"] - STEP_LOW, 3))
            if high["works"] and high["vdd2"] + STEP_HIGH <= CEILING + 1e-9:
                batch.append(round(high["vdd2"] + STEP_HIGH, 3))

        # TRANSISTORS AT THE ENDS
        ends = [min(r["vdd2"] for r in done), max(r["vdd2"] for r in done)]
        folder = out / f"{corner}_ends"
        signoff_sim(config, ["cal"], corner, ends, jobs, folder)
        for row in done:
            if row["vdd2"] in ends:
                row.update(transistor_ends(folder / "spec", corner, row["vdd2"]))
                row["run_tr"] = str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)
        rows += sorted(done, key=lambda r: r["vdd2"])
    return rows


FIELDS = ["corner", "temp", "vdd2", "code", "best_code", "cal_fail", "ratio_model", "strobe_ns", "works", "reason",
          "code_tr", "ratio_tr", "cal_fail_tr", "error_tr", "run", "run_tr"]


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: row.get(name, "") for name in FIELDS})


def read_csv(path):
    """Rows of a sweep.csv, with the numbers typed again."""
    rows = []
    with open(path) as handle:
        for record in csv.DictReader(handle):
            row = {name: value for name, value in record.items() if value != ""}
            for name in ("vdd2", "ratio_model", "strobe_ns", "ratio_tr", "temp"):
                if name in row:
                    row[name] = float(row[name])
            for name in ("code", "best_code", "cal_fail", "works", "code_tr", "cal_fail_tr"):
                if name in row:
                    row[name] = int(row[name])
            row.setdefault("reason", "")
            rows.append(row)
    if not rows:
        raise SweepError(f"{path}: no rows")
    return rows


def write_record(rows, path):
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "circuits", "layout", "rtl", "model"],
                            cwd=ROOT, capture_output=True, text=True)
    made = time.strftime("%Y-%m-%d", time.gmtime((path.parent / "sweep.csv").stat().st_mtime))
    lines = [
        "Supply sweep",
        "============",
        "",
        ".. Generated by make sweep-supply (benches/sweep_supply.py); edit the generator, not this file.",
        "",
        f"Made by ``make sweep-supply`` on {made}, on the circuits, layout, controller and model of commit",
        f"{commit.stdout.strip() or 'unknown'}.",
        "",
        "VDD2 runs from below to above the specification's 3.135 to 3.465 V at each corner's",
        "temperature, with that corner's process, resistor and capacitor corners and VDDL. At each",
        "point the model bench's block simulations (extracted core, schematic column) set the",
        "real-number model's parameters, and the model's power-up search with the real controller",
        "gives the code and the trimmed ratio. The strobe settling is the settle bench on the",
        "transistors (code 15, slowest strobe within 0.5 V of reset). The cal deck runs the",
        "transistors at each end of the sweep. A point works while the search ends without",
        f"CAL_FAIL within {CODE_ERROR_MAX} LSB of the model's best code, the ratio stays within",
        f"{RATIO_MIN} to {RATIO_MAX} and every strobe settles; every point that does not is listed",
        f"with its reason. A strobe slower than the specification's {STROBE_MAX:g} ns, which it",
        "states at the slow corner, -40 C and 3.135 V only, is marked.",
        "",
    ]
    for corner, temp in CORNERS:
        lines += [f"{corner}, {temp} C", "-" * len(f"{corner}, {temp} C"), "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - VDD2 (V)", "     - Code (best)", "     - Ratio, model", "     - Slowest strobe (ns)",
                  "     - Transistors: code, ratio", "     - Works"]
        for row in (r for r in rows if r["corner"] == corner):
            code = f"{row['code']} ({row['best_code']})" if "code" in row else "none"
            ratio = f"{row['ratio_model']:.4f}" if "ratio_model" in row else "none"
            strobe = f"{row['strobe_ns']:.0f}" if "strobe_ns" in row else "none"
            if row.get("strobe_ns", 0) > STROBE_MAX:
                strobe += " (over 200)"
            if "ratio_tr" in row:
                transistors = f"{row['code_tr']}, {row['ratio_tr']:.4f}" + (", CAL_FAIL" if row["cal_fail_tr"] else "")
            elif "error_tr" in row:
                transistors = f"failed: {row['error_tr']}"
            else:
                transistors = ""
            works = "yes" if row["works"] else f"no: {row['reason']}"
            lines += [f"   * - {row['vdd2']:g}", f"     - {code}", f"     - {ratio}", f"     - {strobe}",
                      f"     - {transistors}", f"     - {works}"]
        runs = sorted({row["run"] for row in rows if row["corner"] == corner} |
                      {row["run_tr"] for row in rows if row["corner"] == corner and "run_tr" in row})
        lines += ["", "Runs: " + ", ".join(f"``{run}``" for run in runs) + ".", ""]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="VDD2 sweep of the column at each corner's temperature")
    parser.add_argument("out", type=Path, help="folder for the runs and the record")
    parser.add_argument("jobs", type=int, help="cores for each signoff sim")
    parser.add_argument("--record-only", action="store_true", help="write the record again from OUT/sweep.csv")
    args = parser.parse_args()
    out, jobs = args.out.resolve(), args.jobs
    out.mkdir(parents=True, exist_ok=True)
    if args.record_only:
        rows = read_csv(out / "sweep.csv")
    else:
        rows = sweep(out, jobs)
        write_csv(rows, out / "sweep.csv")
    write_record(rows, out / "supply_sweep.rst")
    broken = [row for row in rows if "run" in row and not row.get("works") and 3.135 <= row["vdd2"] <= 3.465]
    for row in rows:
        print(f"{row['corner']} {row['vdd2']:g} V: {'works' if row['works'] else row['reason']}")
    return 1 if broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, OSError, ValueError) as error:
        print(f"sweep_supply.py: error: {error}", file=sys.stderr)
        sys.exit(1)
