"""Trim procedure tests"""

import math
import random
import re
from pathlib import Path

import numpy as np
import pytest

from trim import deck, search
from trim.search import POLE, TOP_CODE, TRIM_SIGN, VCM, TrimError

CASES = Path(__file__).parent / "cases"
OTA_STEP = 0.3e-3
OPEN_LOOP_GAIN = 1000.0
SWING = 1.4


def ngspice_text(vdiff, vcm_out):
    text = (CASES / "dc_op.log").read_text()
    text = re.sub(r"^trim_vdiff = .*$", f"trim_vdiff = {vdiff:.9e}", text, flags=re.MULTILINE)
    return re.sub(r"^trim_vcm = .*$", f"trim_vcm = {vcm_out:.10e}", text, flags=re.MULTILINE)


class StandIn:
    """rst-state OTA with a planted input offset, read through the ngspice output parser."""

    def __init__(self, offset, sign=TRIM_SIGN, cm=lambda code: VCM + 2e-3 * (code / TOP_CODE - 0.5)):
        self.offset = offset
        self.sign = sign
        self.cm = cm
        self.calls = []

    def vdiff(self, code):
        correction = self.sign * OTA_STEP * (code - 31.5)
        return SWING * math.tanh(OPEN_LOOP_GAIN * (self.offset + correction) / SWING)

    def __call__(self, code):
        self.calls.append(code)
        return deck.parse_dc(ngspice_text(self.vdiff(code), self.cm(code)))


def expected_code(offset):
    return round(31.5 - TRIM_SIGN * offset / OTA_STEP)


# Search
@pytest.mark.parametrize("offset", [3.1e-3, -4.7e-3, 0.05e-3, -8.9e-3])
def test_search_finds_planted_offset(offset):
    reader = StandIn(offset)
    found = search.search(reader, report=print)
    print(f"planted {offset * 1e3:+.2f} mV, code {found.code}, expected {expected_code(offset)}")
    assert found.code == expected_code(offset)
    assert len(reader.calls) <= search.BITS + 2


@pytest.mark.parametrize("offset", [3.1e-3, -4.7e-3])
def test_search_rejects_sign_swapped_reader(offset):
    with pytest.raises(TrimError):
        search.search(StandIn(offset, sign=-TRIM_SIGN))


@pytest.mark.parametrize("offset", [10.2e-3, -10.2e-3])
def test_search_rejects_offset_outside_range(offset):
    with pytest.raises(TrimError):
        search.search(StandIn(offset))


GARBLED = [
    ("dc_op_unparsable.log", "unparsable"),
    ("dc_op_nan.log", "trim_vdiff is nan"),
    ("dc_op_missing.log", "0 lines of trim_vcm"),
    ("dc_op_transient.log", "transient op"),
]


@pytest.mark.parametrize("case, message", GARBLED)
def test_search_rejects_garbled_reading(case, message):
    good = StandIn(3.1e-3)
    garbled = (CASES / case).read_text()

    def reader(code):
        return deck.parse_dc(garbled) if len(good.calls) >= 3 else good(code)

    with pytest.raises(TrimError, match=message):
        search.search(reader)
    assert len(good.calls) == 3


@pytest.mark.parametrize("reading, message", [
    ((math.nan, VCM), "not finite"),
    ((0.1, math.inf), "not finite"),
    (("-0.1x", VCM), "unreadable"),
    ((0.1,), "unreadable"),
    (None, "unreadable"),
])
def test_search_rejects_bad_values(reading, message):
    with pytest.raises(TrimError, match=message):
        search.search(lambda code: reading)


def test_parse_dc_reads_case():
    vdiff, vcm_out = deck.parse_dc((CASES / "dc_op.log").read_text())
    assert vdiff == pytest.approx(-2.395543124e-02, rel=1e-12)
    assert vcm_out == pytest.approx(0.899999991, rel=1e-12)


@pytest.mark.parametrize("shift", [0.12, -0.12])
def test_search_rejects_common_mode(shift):
    reader = StandIn(3.1e-3, cm=lambda code: VCM + (shift if code == 16 else 0.0))
    with pytest.raises(TrimError, match="common mode"):
        search.search(reader)


@pytest.mark.parametrize("shift", [0.09, -0.09])
def test_search_accepts_common_mode_inside_limit(shift):
    reader = StandIn(3.1e-3, cm=lambda code: VCM + shift)
    assert search.search(reader).code == expected_code(3.1e-3)


def test_search_rejects_changed_draw():
    reader = StandIn(3.1e-3)

    def drifting(code):
        reader.offset += 0.01e-3
        return reader(code)

    with pytest.raises(TrimError, match="draw"):
        search.search(drifting)


# Final value of the held outputs
@pytest.mark.parametrize("start, final", [(-1.4, 0.7e-3), (1.4, -0.31e-3)])
def test_final_value_recovers_geometric_limit(start, final):
    held = [final + (start - final) * POLE ** n for n in range(24)]
    assert abs(held[-1] - final) > 0.5e-3
    assert search.final_value(held) == pytest.approx(final, abs=1e-9)


def test_final_value_needs_samples():
    with pytest.raises(TrimError):
        search.final_value([0.1, 0.2, 0.3])
    with pytest.raises(TrimError):
        search.final_value([0.1, 0.2, math.nan, 0.3, 0.4, 0.5])


# Clocked refinement
@pytest.mark.parametrize("offset, injection, start", [(3.1e-3, 1.9e-3, 21), (-4.7e-3, -1.3e-3, 47)])
def test_refine_keeps_best_code(offset, injection, start):
    def filter_offset(code):
        return 2 * (offset + TRIM_SIGN * OTA_STEP * (code - 31.5)) + injection

    best, offsets = search.refine(start, filter_offset, report=print)
    target = min(range(TOP_CODE + 1), key=lambda code: abs(filter_offset(code)))
    assert best == target
    assert best != start
    assert abs(offsets[best]) <= OTA_STEP
    assert len(offsets) <= 3


def test_refine_skips_a_neighbour_that_cannot_read_less():
    calls = []

    def filter_offset(code):
        calls.append(code)
        return 0.1e-3 + TRIM_SIGN * search.FILTER_STEP * (code - 30)

    best, offsets = search.refine(30, filter_offset, report=print)
    assert best == 30
    assert calls == [30]


# Steps from 0.92 x 0.75 to 0.92 x 1.25 of FILTER_STEP and offsets across two codes: the
# neighbour that refine leaves out never reads less than the code it keeps.
def test_refine_floor_loses_no_better_code():
    rng = random.Random(1)
    for _ in range(20000):
        steps = [search.FILTER_STEP * rng.uniform(0.92 * 0.75, 0.92 * 1.25) for _ in range(TOP_CODE)]
        base = rng.uniform(-2e-3, 2e-3)
        start = rng.randrange(8, TOP_CODE - 8)

        def filter_offset(code):
            low, high = sorted((start, code))
            moved = sum(steps[low:high])
            return base + TRIM_SIGN * (moved if code >= start else -moved)

        best, offsets = search.refine(start, filter_offset)
        full, _ = search.refine(start, filter_offset, floor=0.0)
        assert abs(filter_offset(best)) <= abs(filter_offset(full)) + 1e-15


# Deck text
def make_root(tmp_path, netlist="* cells\n.subckt OTA a b\n.ends OTA\n"):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ullsift.toml").write_text(
        '[library]\ncells = ["tgate", "ota", "cmfb"]\nschematic = "spice/{cell}.spice"\n')
    (tmp_path / "spice").mkdir()
    for name in ("tgate", "ota", "cmfb", "core", "ullsift"):
        (tmp_path / "spice" / f"{name}.spice").write_text(f"* {name}\n.subckt {name} a b\n.ends {name}\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "run").mkdir()
    return deck.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run",
                      vdd=1.8, temp=27, report=print)


def test_deck_includes_netlist_before_design(tmp_path):
    bench = make_root(tmp_path)
    text = bench.deck(37)
    includes = [Path(line.split()[1]).name for line in text.splitlines() if line.startswith(".include")]
    assert includes == ["header.spice", "cells.spice", "tgate.spice", "cmfb.spice", "core.spice", "ullsift.spice"]


def test_deck_leaves_out_the_drawn_core_schematic(tmp_path):
    bench = make_root(tmp_path, "* extracted core\n.subckt core a b\n.ends core\n")
    text = bench.deck(37)
    includes = [Path(line.split()[1]).name for line in text.splitlines() if line.startswith(".include")]
    assert includes == ["header.spice", "cells.spice", "tgate.spice", "ota.spice", "cmfb.spice", "ullsift.spice"]


def test_deck_sets_trim_pins_and_rst_state_at_start(tmp_path):
    bench = make_root(tmp_path)
    lines = bench.deck(37).splitlines()
    levels = {line.split()[1]: line.split()[3] for line in lines if line.startswith("vtrim")}
    assert levels == {"trim0": "1.8", "trim1": "0", "trim2": "1.8", "trim3": "0", "trim4": "0", "trim5": "1.8"}
    assert "vclk clk 0 pulse(0 1.8 40n 1n 1n 49n 100n)" in lines
    assert "vrst rst 0 pwl(0 1.8 2e-07 1.8 2.01e-07 0)" in lines
    assert len([line for line in lines if line and line[0] in "vrixc"]) == 19


def test_conditions_set_code_supply_and_temperature(tmp_path):
    bench = make_root(tmp_path)
    commands = bench.conditions(37, -40, 1.62)
    assert commands[:4] == ["option temp=-40", "alter vsupply dc = 1.62",
                            "alter @vclk[pulse] = [ 0 1.62 40n 1n 1n 49n 100n ]",
                            "alter @vrst[pwl] = [ 0 1.62 2e-07 1.62 2.01e-07 0 ]"]
    assert commands[4:] == ["alter vtrim0 dc = 1.62", "alter vtrim1 dc = 0", "alter vtrim2 dc = 1.62",
                            "alter vtrim3 dc = 0", "alter vtrim4 dc = 0", "alter vtrim5 dc = 1.62"]
    assert bench.conditions(26, 27, 1.8)[4:] == ["alter vtrim0 dc = 0", "alter vtrim1 dc = 1.8",
                                                 "alter vtrim2 dc = 0", "alter vtrim3 dc = 1.8",
                                                 "alter vtrim4 dc = 1.8", "alter vtrim5 dc = 0"]


# ngspice session on a divider whose answer is known
DIVIDER = "* divider\nvin a 0 1.8\nr1 a b 1k\nr2 b 0 3k\n.end\n"


def test_session_keeps_the_circuit_between_analyses(tmp_path):
    session = deck.Session(tmp_path, "divider", DIVIDER, print)
    try:
        first = session.send(["op", "print v(b)"], temp=27)
        second = session.send(["alter vin dc = 1.2", "option temp=-40", "op", "print v(b)"], temp=-40)
    finally:
        session.close()
    assert deck.printed_values(first, ["v(b)"])["v(b)"] == pytest.approx(1.35, rel=1e-9)
    assert deck.printed_values(second, ["v(b)"])["v(b)"] == pytest.approx(0.9, rel=1e-9)
    log = (tmp_path / "divider.log").read_text()
    assert log.count("Doing analysis at TEMP") == 2


@pytest.mark.parametrize("commands, temp, message", [
    (["op", "print v(b)"], -40, "analysis ran at"),
    (["no_such_thing"], None, "no such command"),
    (["op", "print v(nowhere)"], 27, "reports"),
    (["quit"], None, "stopped"),
])
def test_session_fails_on_bad_analysis(tmp_path, commands, temp, message):
    session = deck.Session(tmp_path, "divider", DIVIDER, print)
    try:
        with pytest.raises(TrimError, match=message):
            session.send(commands, temp=temp)
    finally:
        session.close()


def test_session_fails_on_unreadable_deck(tmp_path):
    with pytest.raises(TrimError):
        deck.Session(tmp_path, "broken", "* broken\nr1 a\n.end\n", print)


def test_design_files_report_missing_leaf(tmp_path):
    make_root(tmp_path)
    (tmp_path / "spice" / "cmfb.spice").unlink()
    with pytest.raises(TrimError, match="cmfb"):
        deck.design_files(tmp_path, tmp_path / "cells.spice")


def write_transient(path, final, start=-1.4, stop=deck.STOP, release=deck.RELEASE):
    """Clocked trim record whose held outputs decay geometrically toward `final` after rst release."""
    time = np.arange(0, stop + 0.25e-9, 0.5e-9)
    phase = (time - 40e-9) % 100e-9
    clk = np.interp(phase, [0, 1e-9, 50e-9, 51e-9, 100e-9], [0, 1.8, 1.8, 0, 0])
    updates = np.maximum(np.floor((time - 40.5e-9 - release) / 100e-9) + 1, 0)
    output = final + (start - final) * POLE ** updates
    with open(path, "w") as out:
        out.write(" time v(outp)-v(outn) v(clk)\n")
        for row in zip(time, output, clk):
            out.write(" ".join(f"{value:.8e}" for value in row) + "\n")


@pytest.mark.parametrize("final", [0.43e-3, -0.27e-3])
def test_held_offset_from_transient(tmp_path, final):
    write_transient(tmp_path / "tran.txt", final)
    assert deck.held_offset(tmp_path / "tran.txt") == pytest.approx(final, abs=2e-8)


@pytest.mark.parametrize("final", [0.43e-3, -0.27e-3])
def test_held_offset_from_drift_transient(tmp_path, final):
    write_transient(tmp_path / "tran.txt", final, stop=deck.DRIFT_STOP, release=deck.DRIFT_RELEASE)
    assert deck.held_offset(tmp_path / "tran.txt", deck.DRIFT_RELEASE, deck.DRIFT_STOP) == pytest.approx(final, abs=2e-8)
    with pytest.raises(TrimError, match="short"):
        deck.held_offset(tmp_path / "tran.txt")


def test_held_offset_rejects_short_transient(tmp_path):
    write_transient(tmp_path / "tran.txt", 0.4e-3, stop=deck.STOP - 0.3e-6)
    with pytest.raises(TrimError, match="short"):
        deck.held_offset(tmp_path / "tran.txt")
