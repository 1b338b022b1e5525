#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BASE_PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
SOURCES = [ROOT / "model" / "tb_logic.sv", ROOT / "model" / "lofic_column_model.sv", ROOT / "rtl" / "lofic_ctrl.sv"]

TARGET_RATIO = 1.6
COARSE_STEP = 2e-15
FINE_STEP = 0.75e-15

# Largest comparator offset at the pair over the 20 fixed seeds of the cal bench at tt, in the
# clean-clone sign-off run of commit 9127fd0 (build/signoff/lofic/spec/cal/tt_sample_*/run.log):
# seed 20's first decision resolved high with -1.19 mV at the pair, and seed 5's fourth
# resolved low with +0.68 mV. The cases take 1.2 mV of either sign and half of it.
OFFSET_LARGEST = 1.2e-3


class BenchError(Exception):
    pass


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


def write_params(path, values):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))
    return path


def moved_curve(base, best, step=COARSE_STEP):
    """The base parameters with C_on moved so that the model's best code is `best`.

    Each code's C_on sits 0.3 of a step from the exact crossing, above it for an even
    best code and below it for an odd one, so both sides of the crossing are searched.
    """
    values = dict(base)
    fraction = 0.3 if best % 2 == 0 else -0.3
    for code in range(16):
        values[f"c_on_{code}"] = TARGET_RATIO * base["c_off"] + step * (code - best + fraction)
    return values


def cases(base):
    """Each case: name, scenario, the model's parameters and more plusargs."""
    drifts = {"drift0": moved_curve(base, 3), "drift1": moved_curve(base, 11)}
    found = []

    # BEST CODE AT EVERY CODE
    for best in range(16):
        found.append((f"best_{best:02d}", "powerup", moved_curve(base, best), {}))

    # COMPARATOR OFFSET
    for offset in (OFFSET_LARGEST, OFFSET_LARGEST / 2, -OFFSET_LARGEST / 2, -OFFSET_LARGEST):
        values = moved_curve(base, 7)
        values["offset"] = offset
        sign = "pos" if offset > 0 else "neg"
        found.append((f"offset_{sign}_{abs(offset) * 1e6:.0f}uv_best07", "powerup", values,
                      {"order": 1 if offset > 0 else -1}))
    for best in (1, 14):
        for offset in (OFFSET_LARGEST, -OFFSET_LARGEST):
            values = moved_curve(base, best)
            values["offset"] = offset
            sign = "pos" if offset > 0 else "neg"
            found.append((f"offset_{sign}_{abs(offset) * 1e6:.0f}uv_best{best:02d}", "powerup", values,
                          {"order": 1 if offset > 0 else -1}))
    # A finer trim step, about 0.5 mV at the pair as in the transistor column, puts the
    # same offset two codes from the crossing in each pass.
    for offset in (OFFSET_LARGEST, -OFFSET_LARGEST):
        values = moved_curve(base, 7, FINE_STEP)
        values["offset"] = offset
        sign = "pos" if offset > 0 else "neg"
        found.append((f"offset_{sign}_{abs(offset) * 1e6:.0f}uv_fine_best07", "powerup", values,
                      {"order": 1 if offset > 0 else -1}))

    # STUCK COMPARATOR
    found.append(("stuck_high", "stuck", moved_curve(base, 7), {"stuck_level": 1, **drifts}))
    found.append(("stuck_low", "stuck", moved_curve(base, 7), {"stuck_level": 0, **drifts}))

    # REQUESTS, ABORTS AND GAPS
    for scenario in ("request_exposure", "request_last_idle", "request_search", "abort_idle", "abort_t_rst",
                     "short_gap"):
        found.append((scenario, scenario, moved_curve(base, 7), dict(drifts)))

    # FEEDBACK-ON RESETS
    found.append(("fben_resets", "fben_resets", moved_curve(base, 7), dict(drifts)))
    return found


def summary(text, name):
    """Checks and errors from one case's output; a missing or garbled summary raises."""
    fields = {}
    for key, value in re.findall(r"(?m)^(case|checks|errors) = (.*?)\s*$", text):
        if key in fields:
            raise BenchError(f"{name}: '{key}' printed twice")
        fields[key] = value
    missing = {"case", "checks", "errors"} - fields.keys()
    if missing:
        raise BenchError(f"{name}: no {', '.join(sorted(missing))} in the bench's output")
    if fields["case"] != name:
        raise BenchError(f"{name}: the bench ran case '{fields['case']}'")
    if not (fields["checks"].isdigit() and fields["errors"].isdigit()):
        raise BenchError(f"{name}: unreadable summary, checks '{fields['checks']}', errors '{fields['errors']}'")
    checks, errors = int(fields["checks"]), int(fields["errors"])
    if checks == 0 or errors > checks:
        raise BenchError(f"{name}: {errors} errors in {checks} checks")
    return checks, errors


def build(folder):
    # Flags from the caller's environment could bring in -march=native, which gcc 12.2
    # miscompiles on some hosts, so the build never sees them.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS")}
    command = ["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ns/1ps", "--top-module", "tb_logic",
               "-Mdir", str(folder / "obj"), "-o", "tb_logic", *map(str, SOURCES)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder, env=environment)
    except FileNotFoundError:
        raise BenchError("verilator is not installed")
    (folder / "build.log").write_text(done.stdout + done.stderr)
    binary = folder / "obj" / "tb_logic"
    if done.returncode or not binary.exists():
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise BenchError("the Verilator build failed:\n" + "\n".join(tail))
    return binary


def run_case(binary, folder, name, scenario, values, extra):
    place = folder / "cases" / name
    place.mkdir(parents=True, exist_ok=True)
    arguments = [f"+case={name}", f"+scenario={scenario}",
                 f"+params={write_params(place / 'params.txt', values)}"]
    for key, value in extra.items():
        if isinstance(value, dict):
            value = write_params(place / f"{key}.txt", value)
        arguments.append(f"+{key}={value}")
    done = subprocess.run([str(binary), *arguments], capture_output=True, text=True, cwd=place)
    text = done.stdout + done.stderr
    (place / "run.log").write_text(text)
    if done.returncode:
        last = text.strip().splitlines()[-3:] or [f"exit {done.returncode}"]
        raise BenchError(f"{name} did not end cleanly:\n" + "\n".join(last))
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        base = read_params(BASE_PARAMS)
        binary = build(folder)
        failures = 0
        found = cases(base)
        for name, scenario, values, extra in found:
            text = run_case(binary, folder, name, scenario, values, extra)
            checks, errors = summary(text, name)
            if errors:
                failures += 1
                # The bench's own lines start with ERROR, which the sign-off command takes
                # for a broken run, so they are printed from their time on.
                print(f"{name}: missed {errors} of {checks} checks")
                for line in re.findall(r"(?m)^ERROR (at .*)$", text)[:5]:
                    print(f"    {line}")
            else:
                print(f"{name}: passed, {checks} checks")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(found)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
