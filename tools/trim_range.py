#!/usr/bin/env python3
"""Trim range run"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "trim_range"
ENDS = ("low", "high")
TOP_CODE = 63
MID_CODE = TOP_CODE / 2
DRIFT_LIMIT_MV = 3.0

FIGURES = re.compile(r"^trim tt: code=(\d+), offset_mv=(\S+), drift_mv=([^,\s]+)", re.MULTILINE)
FILTER_OFFSET = re.compile(r"^trim: code\s+(\d+): filter offset (\S+) mV$", re.MULTILINE)
PLANTED = re.compile(r"^\+vplanted\s+\S+\s+\S+\s+(\S+)m$", re.MULTILINE)


def report(line):
    print(f"trim-range: {line}", flush=True)


def run(command, cwd=ROOT):
    return subprocess.run(command, cwd=cwd, check=True, capture_output=True, text=True).stdout


def patch_file(end):
    return ROOT / "tests" / "cases" / f"trim_range_{end}.patch"


def planted_mv(end):
    found = PLANTED.findall(patch_file(end).read_text())
    if len(found) != 1:
        sys.exit(f"trim-range: {patch_file(end)} must add exactly one vplanted source in mV")
    return float(found[0])


def tree_state():
    commit = run(["git", "rev-parse", "--short", "HEAD"]).strip()
    changed = [line[3:] for line in run(["git", "status", "--porcelain", "--untracked-files=all"]).splitlines()]
    if not changed:
        return f"commit {commit}, clean work tree"
    return f"commit {commit}, work tree with uncommitted changes to {', '.join(changed)}"


# Copy the work tree and plant the offset
def prepare(end):
    copy = FOLDER / end
    copy.mkdir(parents=True, exist_ok=True)
    subprocess.run(["rsync", "-a", "--delete", "--exclude", "/.git", "--exclude", "/build",
                    f"{ROOT}/", f"{copy}/"], check=True)
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch_file(end))],
                            cwd=copy, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"trim-range: {patch_file(end).name} does not apply to spice/ullsift.spice:\n{result.stdout}")

    # build the core's layout in the copy, whose extracted netlist the trim bench runs
    result = subprocess.run(["make", "-s", "layout"], cwd=copy, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"trim-range: make layout failed in {copy}:\n{result.stdout}{result.stderr}")
    return copy


# Run the nominal trim bench at tt, one ngspice at a time in each copy
def start(end, copy):
    out = copy / "build" / "trim"
    if out.exists():
        shutil.rmtree(out)
    out.parent.mkdir(exist_ok=True)
    log = open(copy / "build" / "trim.log", "w")
    command = ["signoff", "sim", "signoff/ullsift.toml", "trim", "--corner", "tt", "--samples", "0",
               "-j", "1", "--out", str(out)]
    report(f"{end}: {' '.join(command)} in {copy.relative_to(ROOT)}")
    return subprocess.Popen(command, cwd=copy, stdout=log, stderr=subprocess.STDOUT), log, out


def result(end, copy, out):
    text = (copy / "build" / "trim.log").read_text()
    found = FIGURES.search(text)
    progress = out / "spec" / "trim" / "tt" / "command.log"
    if not found or not progress.is_file():
        sys.exit(f"trim-range: {end}: no trim figures, see {copy / 'build' / 'trim.log'}")
    code = int(found.group(1))
    offsets = {int(trial): float(value) for trial, value in FILTER_OFFSET.findall(progress.read_text())}
    if code not in offsets:
        sys.exit(f"trim-range: {end}: no signed offset for code {code} in {progress}")
    return {"code": code, "offset_mv": float(found.group(2)), "drift_mv": float(found.group(3)),
            "signed_mv": offsets[code], "planted_mv": planted_mv(end)}


def main():
    report(tree_state())
    copies = {end: prepare(end) for end in ENDS}

    # Run both ends side by side
    runs = {end: start(end, copies[end]) for end in ENDS}
    for end, (process, log, out) in runs.items():
        process.wait()
        log.close()
        if process.returncode != 0:
            sys.exit(f"trim-range: {end}: signoff sim exited with {process.returncode}, "
                     f"see {copies[end] / 'build' / 'trim.log'}")
        report(f"{end}: done")
    results = {end: result(end, copies[end], runs[end][2]) for end in ENDS}

    # Print each end
    print(f"{'end':6s} {'planted_mv':>10s} {'code':>4s} {'offset_mv':>9s} {'drift_mv':>8s}  drift")
    for end, figures in results.items():
        verdict = "met" if figures["drift_mv"] <= DRIFT_LIMIT_MV else "unmet"
        print(f"{end:6s} {figures['planted_mv']:+10.2f} {figures['code']:4d} {figures['offset_mv']:9.4f} "
              f"{figures['drift_mv']:8.4f}  {verdict}")

    # Refer the step to the filter input
    # Each copy's kept offset is native + 2 x planted + step x (code - 31.5), so the
    # difference of the two ends removes the native offset.
    low, high = results["low"], results["high"]
    step = (2 * (low["planted_mv"] - high["planted_mv"]) - (low["signed_mv"] - high["signed_mv"])) \
        / (high["code"] - low["code"])
    print(f"step {step:.4f} mV at the filter input, {step / 2:.4f} mV at the OTA input")
    print(f"trim range {TOP_CODE * step:.2f} mV at the filter input (codes 0 to {TOP_CODE}, "
          f"+/-{MID_CODE * step:.2f} mV about mid-scale)")
    return 0 if all(figures["drift_mv"] <= DRIFT_LIMIT_MV for figures in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
