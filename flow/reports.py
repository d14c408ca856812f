"""Flow report readers"""

import re

DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
TIMING = re.compile(
    r"flow-timing: corner (\w+) setup_ns (-?\d+\.\d+) hold_ns (-?\d+\.\d+) unrouted (\d+)")
NO_PATH_NS = 1e6
CORNER_LIBRARY = re.compile(r"^export (SLOW|FAST)_LIB_FILES\s*=\s*\$\(ULLSIFT_LIB\)/(\S+\.lib)\s*$", re.MULTILINE)


class ReportError(ValueError):
    pass


def last_figure(text, marker, pattern, source):
    """Match every line that carries the marker, and return the last match."""
    found = None
    for line in text.splitlines():
        if marker not in line:
            continue
        match = pattern.search(line)
        if not match:
            raise ReportError(f"{source}: cannot read the line {line.strip()!r}")
        found = match
    if found is None:
        raise ReportError(f"{source}: no {marker} line")
    return found


def route_drc(report_text, log_text):
    """Violations left by the detailed router, counted in its report and checked against its log."""
    entries = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif not line[0].isspace() or entries == 0:
            raise ReportError(f"5_route_drc.rpt: cannot read the line {line.strip()!r}")
    logged = int(last_figure(log_text, "DRT-0199", DRC_TOTAL, "5_2_route.log").group(1))
    if logged != entries:
        raise ReportError(f"5_route_drc.rpt lists {entries} violations, 5_2_route.log counts {logged}")
    return entries


def antenna_nets(log_text):
    """Nets that break the antenna rules at the flow's last check."""
    return int(last_figure(log_text, "ANT-0002", ANTENNA_NETS, "5_2_route.log").group(1))


def timing(text, corner):
    """Worst setup and hold slack (ns) and unrouted nets from flow/timing.tcl."""
    match = last_figure(text, "flow-timing:", TIMING, f"timing at {corner}")
    if match.group(1) != corner:
        raise ReportError(f"timing at {corner}: the script reports corner {match.group(1)}")
    setup, hold = float(match.group(2)), float(match.group(3))
    for kind, slack in (("setup", setup), ("hold", hold)):
        if abs(slack) > NO_PATH_NS:
            raise ReportError(f"timing at {corner}: no constrained {kind} path")
    return setup, hold, int(match.group(4))


def corner_libraries(config_text):
    """Liberty file names of the flow's slow and fast corners, from flow/config.mk."""
    found = {}
    for corner, name in CORNER_LIBRARY.findall(config_text):
        if corner.lower() in found:
            raise ReportError(f"config.mk: {corner}_LIB_FILES is set twice")
        found[corner.lower()] = name
    for corner in ("slow", "fast"):
        if corner not in found:
            raise ReportError(f"config.mk: no single Liberty file for {corner.upper()}_LIB_FILES")
    return found
