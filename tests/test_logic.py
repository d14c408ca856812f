"""Control logic bench tests"""

import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from logic import run
from logic.run import LogicError

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "strobe_ungated.patch"
TIMEOUT = 300

GOOD_OUTPUT = """ctrl_tb: 200 cycles, 403 rst checks, 401 strobe level checks, 45 strobe edge checks
failures = 7
ctrl_tb.sv:240: $finish called at 20075000 (1ps)
"""


def bench(folder, *arguments):
    """Run python3 -m logic from the project root, in its own folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, "-m", "logic", *arguments]
    print(f"running {' '.join(command[1:])} in {folder}")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=TIMEOUT)
    print(result.stderr.rstrip())
    return result


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


# Output parser
def test_parse_count():
    assert run.parse_count(GOOD_OUTPUT, "failures") == 7
    assert run.parse_count("unknown_outputs = 0\r\n", "unknown_outputs") == 0
    assert run.parse_count("failures_total = 3\nfailures = 12\n", "failures") == 12
    print("counts read from good texts")


@pytest.mark.parametrize("text, message", [
    ("ctrl_tb: 45 strobes seen\n", "no 'failures = N' line"),
    ("", "no 'failures = N' line"),
    ("failures = 0\nfailures = 0\n", "printed 2 times"),
    ("failures = 1.5\n", "not 'failures = N'"),
    ("failures = x\n", "not 'failures = N'"),
    ("failures = -1\n", "not 'failures = N'"),
    ("failures =\n", "not 'failures = N'"),
    ("failures = 3 of 400\n", "not 'failures = N'"),
    ("failures=3\n", "not 'failures = N'"),
], ids=["missing", "empty", "repeated", "fraction", "letter", "negative", "blank", "trailing", "spacing"])
def test_parse_count_refuses(text, message):
    with pytest.raises(LogicError, match=message) as error:
        run.parse_count(text, "failures")
    print(f"{text.strip()!r}: {error.value}")


# Whole runs
def test_clean_tree(tmp_path):
    before = digest(run.CTRL)
    result = bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"
    assert digest(run.CTRL) == before


def test_strobe_ungated(tmp_path):
    before = digest(run.CTRL)
    copy = tmp_path / "tree"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(run.CTRL, copy / "rtl" / "ctrl.sv")

    # apply the fault to the copy
    assert shutil.which("patch"), "patch is not installed"
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)],
                             capture_output=True, text=True, timeout=TIMEOUT)
    print(applied.stdout.rstrip())
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert digest(copy / "rtl" / "ctrl.sv") != before

    result = bench(tmp_path / "run", "--ctrl", str(copy / "rtl" / "ctrl.sv"))
    assert result.returncode == 0, result.stderr
    assert run.parse_count(result.stdout, "failures") > 0
    assert run.parse_count(result.stdout, "unknown_outputs") == 0
    assert digest(run.CTRL) == before


def test_rtl_that_does_not_build(tmp_path):
    text = run.CTRL.read_text()
    assert "assign strobe = " in text
    source = tmp_path / "ctrl.sv"
    source.write_text(text.replace("assign strobe = ", "assign strobe = ;"))
    result = bench(tmp_path / "run", "--ctrl", str(source))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog failed" in result.stderr


def test_missing_parameter_file(tmp_path):
    result = bench(tmp_path / "run", "--params", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot open parameter file" in result.stderr
