"""Flow bench"""

import os
import subprocess
import sys
from pathlib import Path

from flow.reports import ReportError, antenna_nets, corner_libraries, route_drc, timing

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
STAGE = Path("sky130hd") / "ctrl" / "base"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE
LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
FINAL = ("6_final.odb", "6_final.sdc", "6_final.spef")


def report(line):
    print(f"flow: {line}", file=sys.stderr, flush=True)


def require(path):
    if not path.is_file():
        raise ReportError(f"{path.relative_to(ROOT)} is missing; run make flow first")
    return path


def read(path):
    return require(path).read_text(errors="replace")


def corner_timing(corner, liberty):
    environment = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_LIBERTY=str(liberty), FLOW_CORNER=corner)
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / "timing.tcl")]
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f"openroad at {corner}: {error}") from error
    log = WORK / f"timing_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReportError(f"openroad at {corner} exited with {result.returncode}, see {log.relative_to(ROOT)}")
    return timing(result.stdout, corner)


def main():
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ReportError("PDK_ROOT is not set")
        for name in FINAL:
            require(RESULTS / name)

        # Count routing and antenna violations
        route_log = read(LOGS / "5_2_route.log")
        drc = route_drc(read(REPORTS / "5_route_drc.rpt"), route_log)
        antennas = antenna_nets(route_log)
        report(f"{drc} routing violations (5_route_drc.rpt), {antennas} antenna nets (5_2_route.log)")

        # Time each corner alone
        libraries = corner_libraries(read(FLOW / "config.mk"))
        slack = {}
        unrouted = set()
        for corner in ("slow", "fast"):
            liberty = Path(pdk_root) / LIBERTY / libraries[corner]
            if not liberty.is_file():
                raise ReportError(f"{liberty} is missing")
            setup, hold, count = corner_timing(corner, liberty)
            report(f"{corner} ({libraries[corner]}): setup {setup:.4f} ns, hold {hold:.4f} ns, derated 5%")
            slack[corner] = min(setup, hold)
            unrouted.add(count)
        if len(unrouted) != 1:
            raise ReportError(f"the two timing runs count different unrouted nets: {sorted(unrouted)}")
        open_nets = unrouted.pop()
        report(f"{open_nets} unrouted nets (6_final.odb)")
    except (OSError, ReportError) as error:
        sys.exit(f"flow: {error}")

    print(f"violations = {drc + antennas + open_nets}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    main()
