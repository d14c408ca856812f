"""Flow bench tests"""

import os
from pathlib import Path

import pytest

import flow.__main__ as bench
from flow import reports
from flow.reports import ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
ROUTE_LOG = (CASES / "flow_route.log").read_text()
TWO_VIOLATIONS = (CASES / "flow_route_drc.rpt").read_text()
TIMING = "flow-timing: corner slow setup_ns 0.4160 hold_ns 1.4767 unrouted 0\n"


def report(line):
    print(f"flow tests: {line}", flush=True)


def with_final_drc(count):
    return ROUTE_LOG.replace("Number of violations = 0.", f"Number of violations = {count}.")


# Routing violations
def test_clean_route():
    assert reports.route_drc("", ROUTE_LOG) == 0
    report("an empty DRC report with a clean log counts 0")


def test_route_with_violations():
    assert reports.route_drc(TWO_VIOLATIONS, with_final_drc(2)) == 2


def test_route_counts_disagree():
    with pytest.raises(ReportError, match="lists 2 violations"):
        reports.route_drc(TWO_VIOLATIONS, ROUTE_LOG)


@pytest.mark.parametrize("text", [
    "Error: cannot open the design\n",
    "\tsrcs: net:_05_ net:clk_regs\n",
    TWO_VIOLATIONS + "truncated at\n",
])
def test_garbled_drc_report(text):
    with pytest.raises(ReportError, match="cannot read"):
        reports.route_drc(text, with_final_drc(2))


def test_route_log_without_count():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError, match="no DRT-0199"):
        reports.route_drc("", log)


def test_route_log_garbled_count():
    with pytest.raises(ReportError, match="cannot read"):
        reports.route_drc("", ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = many."))


# Antenna violations
def test_antenna_last_check():
    assert reports.antenna_nets(ROUTE_LOG) == 0
    last = ROUTE_LOG[::-1].replace("Found 0 net violations."[::-1], "Found 3 net violations."[::-1], 1)[::-1]
    assert reports.antenna_nets(last) == 3
    report("the last antenna check counts")


def test_antenna_missing_or_garbled():
    with pytest.raises(ReportError, match="no ANT-0002"):
        reports.antenna_nets("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError, match="cannot read"):
        reports.antenna_nets("[INFO ANT-0002] Found some net violations.\n")


# Timing script output
def test_timing_line():
    assert reports.timing("report_checks output\n" + TIMING, "slow") == (0.416, 1.4767, 0)


@pytest.mark.parametrize("text, message", [
    ("", "no flow-timing"),
    (TIMING.replace("0.4160", "nan"), "cannot read"),
    (TIMING.replace("unrouted 0", "unrouted"), "cannot read"),
    (TIMING.replace("1.4767", "1000000000000000019884624838656.0000"), "no constrained hold"),
    (TIMING.replace("corner slow", "corner fast"), "reports corner fast"),
])
def test_garbled_timing(text, message):
    with pytest.raises(ReportError, match=message):
        reports.timing(text, "slow")


# Corner libraries
def test_config_libraries_exist():
    libraries = reports.corner_libraries((ROOT / "flow" / "config.mk").read_text())
    folder = Path(os.environ["PDK_ROOT"]) / bench.LIBERTY
    for corner, name in libraries.items():
        report(f"{corner}: {name}")
        assert (folder / name).is_file()
    assert "ss_" in libraries["slow"] and "ff_" in libraries["fast"]


def test_config_without_fast_corner():
    with pytest.raises(ReportError, match="FAST_LIB_FILES"):
        reports.corner_libraries("export SLOW_LIB_FILES = $(ULLSIFT_LIB)/slow.lib\n")


# Bench
def test_bench_fails_without_results(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code not in (0, None)
    assert "6_final.odb is missing" in str(stop.value.code)
    assert "violations =" not in capsys.readouterr().out
