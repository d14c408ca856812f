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
PAIRS = 4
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


def held_offset(path):
    """Input-referred filter offset from the held outputs of a confirming transient."""
    try:
        times, held = held_record(path, ["out", "clk"], STOP)
    except MeasureError as error:
        raise TrimError(str(error)) from None
    held = held["out"][times > RELEASE]
    return final_value(held, pairs=PAIRS) / DC_GAIN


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

    def deck(self, title, code, clocked, vdd, temp, control):
        high = f"{vdd:.4g}"
        lines = deck_head(title, self.header, self.netlist, self.files)
        lines += [
            "xdut inp inn outp outn clk rst trim0 trim1 trim2 trim3 trim4 trim5 ibias vcm vdd vss ullsift",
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
        ]

        # Keep the same elements in every deck so that every run draws the same mismatch
        if clocked:
            lines.append(f"vclk clk 0 pulse(0 {high} 40n 1n 1n 49n 100n)")
            lines.append(f"vrst rst 0 pwl(0 {high} {RELEASE:.4g} {high} {RELEASE + 1e-9:.4g} 0)")
        else:
            lines.append("vclk clk 0 0")
            lines.append(f"vrst rst 0 {high}")
        for bit in range(BITS):
            lines.append(f"vtrim{bit} trim{bit} 0 {high if code >> bit & 1 else 0}")
        # Some mismatch samples of the extracted core need more than the default 100
        # Newton iterations a gmin step to find their operating point.
        lines += [".control", f"option temp={temp:g}", "option itl1=300", *control, ".endc", ".end", ""]
        return "\n".join(lines)

    def numbered(self, stem):
        self.runs += 1
        return f"{self.runs:02d}_{stem}"

    def run(self, stem, text, temp):
        return run_ngspice(self.folder, stem, text, temp, self.report)

    def dc(self, code):
        control = [
            "op",
            "let trim_vdiff = v(outp) - v(outn)",
            "let trim_vcm = 0.5 * (v(outp) + v(outn))",
            "print trim_vdiff trim_vcm",
        ]
        text = self.deck(f"trim operating point, code {code}", code, False, self.vdd, self.temp, control)
        out = self.run(self.numbered(f"dc_code{code}"), text, self.temp)
        return parse_dc(out)

    def offset(self, code, temp=None, vdd=None):
        temp = self.temp if temp is None else temp
        vdd = self.vdd if vdd is None else vdd
        stem = self.numbered(f"tran_code{code}_{temp:g}c_{vdd:.2f}v")
        control = [
            "save v(outp) v(outn) v(clk)",
            f"tran 0.5n {STOP:.4g} 0 2n",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {stem}.txt v(outp)-v(outn) v(clk)",
        ]
        text = self.deck(f"trim confirming transient, code {code}, {temp:g} C, {vdd:g} V",
                         code, True, vdd, temp, control)
        self.run(stem, text, temp)
        return held_offset(self.folder / f"{stem}.txt")
