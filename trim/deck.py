"""Trim decks and ngspice runs"""

import math
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

from measure.waveform import MeasureError, held_record
from trim.search import BITS, DC_GAIN, VCM, TrimError, final_value

RELEASE = 0.2e-6
STOP = 1.0e-6

# The drift transients are shorter: against the 3 mV limit their readings need less of
# the late decay than the 0.5 mV trimmed offset does.
DRIFT_RELEASE = 0.1e-6
DRIFT_STOP = 0.7e-6
PAIRS = 4
TRUNCATION = 10
CONFIG = "signoff/ullsift.toml"
TOP_FILES = ("spice/core.spice", "spice/ullsift.spice")

TRANSIENT_OP = "Transient op started"
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


def subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


# $SIGNOFF_NETLIST holds only the bench's own cell, so the other leaves are taken from their
# schematics. It is included first because ngspice keeps the first definition of a subcircuit.
def design_files(root, netlist):
    defined = subcircuits(Path(netlist).read_text())
    if not defined:
        raise TrimError(f"{netlist} defines no subcircuit")
    library = tomllib.loads((root / CONFIG).read_text())["library"]
    files = []
    for cell in library["cells"]:
        if cell.lower() not in defined:
            files.append(root / library["schematic"].format(cell=cell))
    # the drawn core comes extracted in the netlist, so its schematic is left out
    for name in TOP_FILES:
        path = root / name
        if not path.is_file() or not subcircuits(path.read_text()) <= defined:
            files.append(path)
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise TrimError(f"missing circuit files: {', '.join(missing)}")
    return files


def deck_head(title, header, netlist, files):
    """Title and includes that open every deck of a command bench."""
    return [f"* {title}", f".include {header}", f".include {netlist}"] + [f".include {path}" for path in files]


# A deck that moves its own temperature (option temp) names every temperature it runs at.
def run_ngspice(folder, stem, text, temp, report):
    """Output of ngspice on the deck text, written to folder as stem.sp, with its log as stem.log."""
    folder = Path(folder)
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(text)
    started = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    out = log.read_text(errors="replace")
    report(f"{stem} ran in {time.monotonic() - started:.1f} s")
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode}, see {log}")
    failure = FAILURE.search(out)
    if failure:
        raise TrimError(f"ngspice reports {failure.group(0).strip()!r}, see {log}")
    expected = {float(value) for value in (temp if isinstance(temp, (tuple, list, set)) else (temp,))}
    temps = {float(value) for value in ANALYSIS_TEMP.findall(out)}
    if temps != expected:
        raise TrimError(f"analysis ran at {sorted(temps)} C, expected {sorted(expected)} C, see {log}")
    return out


def environment(name, error=TrimError):
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set")
    return value


def printed_values(text, names, error=TrimError):
    """Values that a deck printed as `name = value`, each exactly once, from an operating point that converged."""
    if TRANSIENT_OP in text:
        raise error("an operating point did not converge and fell back to a transient op")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise error(f"{len(found)} lines of {name} in the ngspice output")
        try:
            value = float(found[0])
        except ValueError:
            raise error(f"unparsable {name} {found[0]!r}") from None
        if not math.isfinite(value):
            raise error(f"{name} is {found[0]}")
        values[name] = value
    return values


def parse_dc(text):
    """(vdiff, vcm_out) from the printed trim_vdiff and trim_vcm of one operating point."""
    values = printed_values(text, ("trim_vdiff", "trim_vcm"))
    return values["trim_vdiff"], values["trim_vcm"]


def held_offset(path, release=RELEASE, stop=STOP):
    """Input-referred filter offset from the held outputs of a confirming transient."""
    try:
        times, held = held_record(path, ["out", "clk"], stop)
    except MeasureError as error:
        raise TrimError(str(error)) from None
    held = held["out"][times > release]
    return final_value(held, pairs=PAIRS) / DC_GAIN


# Commands and the circuit's own messages that void a session's reading
SESSION_FAILURE = re.compile(r"^.*\bfailed!|^.*ignored!|no such command|unknown parameter|could not find|no such vector|"
                             r"is not available", re.IGNORECASE | re.MULTILINE)


class Session:
    """One ngspice process in pipe mode on one deck, so that the models and the circuit are
    read once and the mismatch draw is the same for every analysis."""

    def __init__(self, folder, stem, text, report):
        self.folder = Path(folder)
        self.report = report
        self.count = 0
        (self.folder / f"{stem}.sp").write_text(text)
        self.log = open(self.folder / f"{stem}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        started = time.monotonic()
        self.send([f"source {stem}.sp"])
        report(f"{stem} read in {time.monotonic() - started:.1f} s")

    def send(self, commands, temp=None):
        """Output of the commands, read up to an echoed mark; temp names the analyses' temperatures."""
        self.count += 1
        mark = f"@@trim-session-{self.count}@@"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in [*commands, f"echo {mark}"]))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise TrimError(f"ngspice has stopped, see {self.log.name}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise TrimError(f"ngspice stopped with {self.process.wait()} before {commands[0]!r} ended, "
                                f"see {self.log.name}")
            if line.strip() == mark:
                break
            lines.append(line)
        out = "".join(lines)
        self.log.write(out)
        self.log.flush()

        failure = FAILURE.search(out) or SESSION_FAILURE.search(out)
        if failure:
            raise TrimError(f"ngspice reports {failure.group(0).strip()!r}, see {self.log.name}")
        if temp is not None:
            temps = {float(value) for value in ANALYSIS_TEMP.findall(out)}
            if temps != {float(temp)}:
                raise TrimError(f"analysis ran at {sorted(temps)} C, expected {float(temp):g} C, see {self.log.name}")
        return out

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


class Bench:
    def __init__(self, root, header, netlist, folder, vdd, temp, report):
        self.root = Path(root).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.vdd = vdd
        self.temp = temp
        self.report = report
        self.files = design_files(self.root, self.netlist)
        self.runs = 0
        self.session = None

    def deck(self, code):
        """The circuit with its clock and rst sources. At t = 0 clk is low and rst high, so an
        operating point is the rst state and a transient releases rst at RELEASE."""
        high = f"{self.vdd:.4g}"
        lines = deck_head(f"trim session, {self.temp:g} C, {self.vdd:g} V", self.header, self.netlist, self.files)
        lines += [
            "xdut inp inn outp outn clk rst trim0 trim1 trim2 trim3 trim4 trim5 ibias vcm ph1 vdd vss ullsift",
            f"vsupply vdd 0 {high}",
            "vground vss 0 0",
            f"vref vcm 0 {VCM}",
            f"vsourcep sourcep 0 {VCM}",
            f"vsourcen sourcen 0 {VCM}",
            "rsourcep sourcep inp 1k",
            "rsourcen sourcen inn 1k",
            "isink ibias 0 10u",
            "cloadp outp 0 2p",
            "cloadn outn 0 2p",
            f"vclk clk 0 pulse({clock(high)})",
            f"vrst rst 0 pwl({release(high)})",
        ]
        for bit in range(BITS):
            lines.append(f"vtrim{bit} trim{bit} 0 {high if code >> bit & 1 else 0}")
        lines += [".end", ""]
        return "\n".join(lines)

    def open(self):
        if self.session is None:
            self.session = Session(self.folder, "trim", self.deck(0), self.report)
            # Some mismatch samples of the extracted core need more than the default 100
            # Newton iterations a gmin step to find their operating point.
            # Against transients at trtol=1, the offsets at trtol=10 are off by 0.010 mV rms
            # and 0.020 mV at most, as at the default of 7, with 19% fewer iterations.
            self.session.send(["set numdgt=10", "option itl1=300", f"option trtol={TRUNCATION}",
                               "save v(outp) v(outn) v(clk)"])
        return self.session

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None

    def conditions(self, code, temp, vdd, released=RELEASE):
        """Commands that set the trim code, temperature, supply and rst release of the next analysis."""
        high = f"{vdd:.4g}"
        commands = [f"option temp={temp:g}", f"alter vsupply dc = {high}",
                    f"alter @vclk[pulse] = [ {clock(high)} ]", f"alter @vrst[pwl] = [ {release(high, released)} ]"]
        commands += [f"alter vtrim{bit} dc = {high if code >> bit & 1 else 0}" for bit in range(BITS)]
        return commands

    def numbered(self, stem):
        self.runs += 1
        return f"{self.runs:02d}_{stem}"

    def dc(self, code):
        stem = self.numbered(f"dc_code{code}")
        started = time.monotonic()
        out = self.open().send([
            *self.conditions(code, self.temp, self.vdd),
            "op",
            "let trim_vdiff = v(outp) - v(outn)",
            "let trim_vcm = 0.5 * (v(outp) + v(outn))",
            "print trim_vdiff trim_vcm",
        ], temp=self.temp)
        self.report(f"{stem} ran in {time.monotonic() - started:.1f} s")
        return parse_dc(out)

    def offset(self, code, temp=None, vdd=None, released=RELEASE, stop=STOP):
        temp = self.temp if temp is None else temp
        vdd = self.vdd if vdd is None else vdd
        stem = self.numbered(f"tran_code{code}_{temp:g}c_{vdd:.2f}v")
        started = time.monotonic()
        self.open().send([
            *self.conditions(code, temp, vdd, released),
            f"tran 0.5n {stop:.4g} 0 2n",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {stem}.txt v(outp)-v(outn) v(clk)",
            "destroy all",
        ], temp=temp)
        self.report(f"{stem} ran in {time.monotonic() - started:.1f} s")
        return held_offset(self.folder / f"{stem}.txt", released, stop)


def clock(high):
    return f"0 {high} 40n 1n 1n 49n 100n"


def release(high, at=RELEASE):
    return f"0 {high} {at:.4g} {high} {at + 1e-9:.4g} 0"
