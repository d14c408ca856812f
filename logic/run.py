"""Control logic simulations"""

import re
from pathlib import Path

from model.run import failure, icarus

ROOT = Path(__file__).resolve().parent.parent
CTRL = ROOT / "rtl" / "ctrl.sv"
MODEL = ROOT / "model" / "ullsift.sv"
TIMEOUT = 300

# The bench judges timing and the held value, not the filter's figures, so the made-up
# parameter set of the model tests serves for every corner.
PARAMS = ROOT / "tests" / "cases" / "model_typical.txt"


class LogicError(Exception):
    pass


def parse_count(text, name):
    """The count printed as 'name = N' in text.

    Every line that starts with the name and an equals sign must be exactly that, and
    there must be exactly one of them."""
    pattern = re.compile(rf"{re.escape(name)} = (\d+)")
    counts = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not re.match(rf"{re.escape(name)}\s*=", line):
            continue
        match = pattern.fullmatch(line)
        if not match:
            raise LogicError(f"line {number} is not '{name} = N' with a whole number: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise LogicError(f"no '{name} = N' line")
    if len(counts) > 1:
        raise LogicError(f"'{name}' is printed {len(counts)} times")
    return counts[0]


def build(folder, top, sources):
    binary = Path(folder) / f"{top}.vvp"
    binary.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(path) for path in sources]
    result = icarus(command, LogicError, top, TIMEOUT)
    if result.returncode != 0 or not binary.is_file():
        raise LogicError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}".rstrip())
    return binary


def simulate(binary, plusargs=()):
    """Run a compiled bench and return its output and the log written beside it."""
    binary = Path(binary)
    command = ["vvp", "-n", str(binary)] + list(plusargs)
    result = icarus(command, LogicError, binary.stem, TIMEOUT)
    log = binary.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    shown = failure(result)
    if shown:
        raise LogicError(f"vvp exited with code {result.returncode} on {binary.stem}: {shown} (log in {log})")
    return result.stdout, log


def failures(folder, ctrl=CTRL, params=PARAMS, report=None):
    """Failed checks of the self-checking bench."""
    source = ROOT / "rtl" / "ctrl_tb.sv"
    return count(folder, "ctrl_tb", [source, ctrl, MODEL], "failures",
                 [f"+params={Path(params).resolve()}"], report)


def unknown_outputs(folder, ctrl=CTRL, report=None):
    """Unknown output samples of the reset test."""
    source = ROOT / "rtl" / "ctrl_reset_tb.sv"
    return count(folder, "ctrl_reset_tb", [source, ctrl], "unknown_outputs", [], report)


def count(folder, top, sources, name, plusargs, report):
    for path in sources:
        if not Path(path).is_file():
            raise LogicError(f"{path} is missing")
    if report:
        report(f"compiling {top}")
    binary = build(folder, top, sources)
    if report:
        report(f"running {top}")
    stdout, log = simulate(binary, plusargs)
    try:
        value = parse_count(stdout, name)
    except LogicError as error:
        raise LogicError(f"{top}: {error} (log in {log})") from None
    if report:
        for line in stdout.splitlines():
            if line.startswith(f"{top}:"):
                report(line)
    return value
