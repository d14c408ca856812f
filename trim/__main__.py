"""Trim command bench"""

import os
import sys
import time
from pathlib import Path

from trim.deck import DRIFT_RELEASE, DRIFT_STOP, Bench, environment
from trim.search import TOP_CODE, VCM, TrimError, checked, refine, search

DRIFT_CORNERS = ((-40, 1.62), (-40, 1.98), (125, 1.62), (125, 1.98))


def report(line):
    print(f"trim: {line}", file=sys.stderr, flush=True)


def figure(value, digits):
    return f"{round(value, digits) + 0.0:.{digits}f}"


def trim():
    started = time.monotonic()
    bench = Bench(root=Path.cwd(), header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                  folder=environment("SIGNOFF_DIR"), vdd=float(environment("SIGNOFF_VDD")),
                  temp=float(environment("SIGNOFF_TEMP")), report=report)
    report(f"seed {os.environ.get('SIGNOFF_SEED', 'none')}, {bench.temp:g} C, {bench.vdd:g} V")
    try:
        code, offset, drift, ends = procedure(bench)
    finally:
        bench.close()

    report(f"{bench.runs} analyses in one ngspice session, {time.monotonic() - started:.0f} s")
    print(f"code = {code}")
    print(f"offset_mv = {figure(offset * 1e3, 4)}")
    print(f"drift_mv = {figure(drift * 1e3, 4)}")
    print(f"cm_code0_mv = {figure(ends[0], 3)}")
    print(f"cm_code63_mv = {figure(ends[TOP_CODE], 3)}")


def procedure(bench):
    # Search on rst-state operating points
    found = search(bench.dc, report=report)
    report(f"search ends at code {found.code}")

    # Read the rst-state common mode at both ends of the range
    ends = {}
    for code in (0, TOP_CODE):
        reading = found.readings.get(code) or bench.dc(code)
        ends[code] = (checked(code, reading, cm_limit=float("inf"))[1] - VCM) * 1e3
        report(f"code {code:2d}: rst-state cm {ends[code]:+.2f} mV")

    # Confirm with clocked transients and keep the best code
    code, offsets = refine(found.code, bench.offset, report=report)
    offset = abs(offsets[code])
    report(f"kept code {code}, offset {offset * 1e3:.4f} mV")

    # Rerun the kept code across temperature and supply
    drift = offset
    for temp, vdd in DRIFT_CORNERS:
        value = bench.offset(code, temp=temp, vdd=vdd, released=DRIFT_RELEASE, stop=DRIFT_STOP)
        report(f"code {code:2d} at {temp:g} C, {vdd:g} V: offset {value * 1e3:+.4f} mV")
        drift = max(drift, abs(value))
    return code, offset, drift, ends


def main():
    try:
        trim()
    except TrimError as error:
        report(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
