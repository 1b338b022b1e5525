#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import codes
import lofic_measure as measure
import model_params

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "tb_model_cal.sv", ROOT / "model" / "lofic_column_model.sv", ROOT / "rtl" / "lofic_ctrl.sv"]


def build_model(folder):
    """The model's calibration bench with the real controller, built by Verilator in folder."""
    missing = [str(path) for path in SOURCES if not path.exists()]
    if missing:
        raise measure.MeasureError(f"missing sources: {', '.join(missing)}")
    build = folder / "verilator"

    # Flags from the caller's environment could bring in -march=native, which gcc 12.2
    # miscompiles on some hosts, so the build never sees them.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS")}
    done = subprocess.run(["verilator", "--binary", "--timing", "--build-jobs", "1", "--top-module", "tb_model_cal",
                           "-Mdir", str(build), *map(str, SOURCES)],
                          capture_output=True, text=True, env=environment)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = build / "Vtb_model_cal"
    if done.returncode or not binary.exists():
        raise measure.MeasureError(f"the Verilator build failed (exit {done.returncode}), see verilator.log")
    return binary


def run_model(binary, params, folder):
    done = subprocess.run([str(binary), f"+params={params}"], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (folder / "model_cal.log").write_text(text)
    if done.returncode:
        raise measure.MeasureError(f"the model's calibration exited {done.returncode}, see model_cal.log")
    found = measure.logged_values(text, ("code", "cal_fail", "best_code", "ratio_model"))
    return found


def model_only(folder, vddl):
    """The model's own calibration at this point, without the cal deck (the supply sweep)."""
    params, checks = model_params.measure_blocks(folder, vddl)
    model = run_model(build_model(folder), folder / "model.params", folder)
    print("\n".join(model_params.figures(params, checks)))
    print(f"code_best_model = {int(model['best_code'])}")
    print(f"cal_fail_model = {int(model['cal_fail'])}")
    print(f"ratio_model = {model['ratio_model']:.6g}")
    print(f"code_model = {int(model['code'])}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddl = model_params.corner_vddl()
    if sys.argv[1:] == ["--model-only"]:
        model_only(folder, vddl)
        return
    if sys.argv[1:]:
        raise measure.MeasureError(f"unknown arguments {' '.join(sys.argv[1:])}")

    # The cal deck is the long one, so it runs beside the block decks and the model.
    with ThreadPoolExecutor(max_workers=2) as pool:
        cal_job = pool.submit(codes.run, "cal", ROOT / "benches" / "cal.sp", folder)
        params, checks = model_params.measure_blocks(folder, vddl)
        model = run_model(build_model(folder), folder / "model.params", folder)
        cal = measure.logged_values(cal_job.result(), ("code", "cal_fail", "ratio"))

    if model["cal_fail"] or cal["cal_fail"]:
        raise measure.MeasureError(f"CAL_FAIL: model {model['cal_fail']:g}, transistors {cal['cal_fail']:g}")
    ratio_model, ratio_tr = model["ratio_model"], cal["ratio"]
    error = 100 * abs(ratio_model - ratio_tr) / ratio_tr
    best = measure.best_code(checks["core_ratio"])

    print("\n".join(model_params.figures(params, checks)))
    print(f"code_best_model = {int(model['best_code'])}")
    print(f"code_best_core = {best}")
    print(f"ratio_model = {ratio_model:.6g}")
    print(f"ratio_tr = {ratio_tr:.6g}")
    print(f"ratio_error_pct = {error:.6g}")
    print(f"code_model = {int(model['code'])}")
    print(f"code_tr = {int(round(cal['code']))}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        sys.exit(1)
