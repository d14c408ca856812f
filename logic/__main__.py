"""Control logic command bench"""

import argparse
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

from logic import run


def report(line):
    print(f"logic: {line}", file=sys.stderr, flush=True)


def bench(folder, ctrl, params):
    started = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    report(f"control logic {ctrl}, working in {folder}")

    failures = run.failures(folder, ctrl, params, report)
    unknown = run.unknown_outputs(folder, ctrl, report)

    report(f"done in {time.monotonic() - started:.1f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic",
                                     description="Run the control logic testbench and reset test.")
    parser.add_argument("--ctrl", type=Path, default=run.CTRL, help="control logic source (rtl/ctrl.sv)")
    parser.add_argument("--params", type=Path, default=run.PARAMS, help="model parameter file")
    options = parser.parse_args(arguments)
    ctrl = options.ctrl.resolve()

    # Keep a temporary folder only when the run fails, for its logs.
    folder = os.environ.get("SIGNOFF_DIR")
    scratch = None
    if not folder:
        folder = scratch = tempfile.mkdtemp(prefix="logic_")
    try:
        bench(Path(folder).resolve(), ctrl, options.params)
    except run.LogicError as error:
        report(f"failed: {error}")
        return 1
    if scratch:
        shutil.rmtree(scratch, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
