#!/usr/bin/env python3
"""Runs the calibration logic's Icarus bench on the model's tuning curves."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "wacringadc_cal.sv", ROOT / "tb" / "wacringadc_cal_tb.sv"]
CORNERS = ("tt", "ss_cold", "ff_hot")
SEEDS = {"tt": 11, "ss_cold": 23, "ff_hot": 37, "ff_hot_d5_up": 41, "ff_hot_d5_down": 53}
SUMMARY = re.compile(r"^SUMMARY failures=(\d+) unknown_outputs=(\d+)$")


class BenchError(Exception):
    pass


def read_curves(path, complete=True):
    """Reads 'corner code f_hz' rows into {corner: {code: f_hz}}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no curve file {path}")
    curves = {}
    header_seen = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if fields == ["corner", "code", "f_hz"] and not header_seen and not curves:
            header_seen = True
            continue
        try:
            if len(fields) != 3:
                raise ValueError
            corner, code, f_hz = fields[0], int(fields[1]), float(fields[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{text}'") from None
        if corner not in CORNERS or not 0 <= code <= 31:
            raise BenchError(f"{path}:{number}: unknown corner or code in '{text}'")
        if not math.isfinite(f_hz) or not 1e6 < f_hz < 2e9:
            raise BenchError(f"{path}:{number}: frequency out of range in '{text}'")
        if code in curves.setdefault(corner, {}):
            raise BenchError(f"{path}:{number}: code {code} at {corner} given twice")
        curves[corner][code] = f_hz

    if not curves:
        raise BenchError(f"{path} holds no curve")
    if complete:
        for corner in CORNERS:
            missing = sorted(set(range(32)) - set(curves.get(corner, {})))
            if missing:
                raise BenchError(f"{path}: {corner} lacks codes {missing}")
    return curves


def moved(curve, fraction):
    """The curve shifted by a fraction of its local step at every code."""
    shifted = {}
    for code, f_hz in curve.items():
        step = curve[code + 1] - f_hz if code < 31 else f_hz - curve[30]
        shifted[code] = f_hz + fraction * step
    return shifted


def tail(log, lines=8):
    return "\n".join(log.splitlines()[-lines:])


def compile_bench(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"missing {source}")
    image = work / "cal_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                            capture_output=True, text=True)
    (work / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def run_case(image, work, label, curve, seed, drift_tests=True):
    table = work / f"{label}.table"
    table.write_text("".join(f"{code} {f_hz:.9g}\n" for code, f_hz in sorted(curve.items())))
    command = ["vvp", "-n", str(image), f"+table={table}", f"+seed={seed}", f"+label={label}"]
    if not drift_tests:
        command.append("+no_drift")
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    (work / f"{label}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {label}:\n{tail(log)}")

    summary = None
    for line in log.splitlines():
        if SUMMARY.match(line):
            summary = SUMMARY.match(line)
        elif line.startswith("#"):
            print(line)
        elif line.strip() and "$finish called" not in line:
            print(f"# vvp: {line}")
    if summary is None:
        raise BenchError(f"{label}: the bench ended without its summary:\n{tail(log)}")
    return int(summary.group(1)), int(summary.group(2))


def cpu_minutes():
    """CPU time of this script and every tool it ran."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curves", default=str(ROOT / "tb" / "curves.txt"),
                        help="tuning curves, 'corner code f_hz' rows for all 32 codes")
    parser.add_argument("--case", help="one corner's measured codes only, e.g. tests/cases/trim_search_tt.txt")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="cal_bench_") as scratch:
        work = Path(os.environ.get("SIGNOFF_DIR") or scratch)
        return run(args, work)


def run(args, work):
    work.mkdir(parents=True, exist_ok=True)
    try:
        if args.case:
            curves = read_curves(args.case, complete=False)
            if len(curves) != 1:
                raise BenchError(f"{args.case} must hold one corner")
            (corner, curve), = curves.items()
            cases = [(Path(args.case).stem, curve, SEEDS[corner], False)]
        else:
            curves = read_curves(args.curves)
            cases = [(corner, curves[corner], SEEDS[corner], True) for corner in CORNERS]
            cases += [("ff_hot_d5_up", moved(curves["ff_hot"], 0.5), SEEDS["ff_hot_d5_up"], True),
                      ("ff_hot_d5_down", moved(curves["ff_hot"], -0.5), SEEDS["ff_hot_d5_down"], True)]

        image = compile_bench(work)
        failures = unknown = 0
        for label, curve, seed, drift_tests in cases:
            case_failures, case_unknown = run_case(image, work, label, curve, seed, drift_tests)
            failures += case_failures
            unknown += case_unknown
    except BenchError as error:
        print(f"cal_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"# {cpu_minutes():.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
