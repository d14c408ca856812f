"""Model characteriser tests"""

import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from model import characterise as ch
from model.characterise import CharacteriseError
from trim import deck
from trim.search import TOP_CODE, TrimError

CASES = Path(__file__).parent / "cases"


# Unit counts
def test_unit_arrays_reads_counts_and_size():
    arrays = ch.unit_arrays((CASES / "arrays.spice").read_text())
    print(f"counts {arrays.counts}, w={arrays.width} l={arrays.length}")
    assert arrays.counts == {"c1": 2, "c2": 5, "c3": 2}
    assert (arrays.width, arrays.length) == ("11.03", "11.03")
    assert arrays.plates["c2"] == (("sump", "outp"), ("sumn", "outn"))


def test_array_lines_repeat_units_without_multiplier():
    arrays = ch.unit_arrays((CASES / "arrays.spice").read_text())
    lines = ch.array_lines(arrays)[1:]
    assert len(lines) == 2 * (2 + 5 + 2)
    assert sum(line.split()[1:3] == ["c3ln", "c3rn"] for line in lines) == 2
    assert all(line.endswith(f"{ch.UNIT} w=11.03 l=11.03") for line in lines)
    assert not any("m=" in line for line in lines)
    assert len({line.split()[0] for line in lines}) == len(lines)


@pytest.mark.parametrize("case, message", [
    ("arrays_sides_differ.spice", "c2 has 5 units on the p side and 4 on the n side"),
    ("arrays_unit_size_differs.spice", "differ in size"),
])
def test_unit_arrays_rejects_bad_netlist(case, message):
    with pytest.raises(CharacteriseError, match=message):
        ch.unit_arrays((CASES / case).read_text())


def test_unit_arrays_rejects_multiplier_and_missing_array():
    text = (CASES / "arrays.spice").read_text()
    with pytest.raises(CharacteriseError, match="w and l only"):
        ch.unit_arrays(text.replace("xc1n1 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03",
                                    "xc1n1 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2"))
    without_c3 = "\n".join(line for line in text.splitlines() if not line.startswith("xc3"))
    with pytest.raises(CharacteriseError, match="no c3 units"):
        ch.unit_arrays(without_c3)
    with pytest.raises(CharacteriseError, match="no complete subcircuit"):
        ch.unit_arrays(text.replace(".ends network", ""))


# The arrays come from the first netlist that defines the network, as in ngspice
def test_network_netlist_takes_the_first_definition(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* cells\n.subckt core a b\n.ends core\n.subckt network a b\n.ends network\n")
    schematic = tmp_path / "network.spice"
    schematic.write_text((CASES / "arrays.spice").read_text())
    assert ch.network_netlist([extracted, schematic]) == extracted
    assert ch.network_netlist([schematic, extracted]) == schematic
    with pytest.raises(CharacteriseError, match="defines missing"):
        ch.network_netlist([tmp_path / "cells.spice"], cell="missing")


# Offsets
@pytest.mark.parametrize("target", [0.13e-3, -8.2e-3, 7.9e-3])
def test_balance_finds_planted_injection(target):
    gain = 10.9

    def split(injection):
        return gain * (injection - target)

    assert ch.balance(split(0), split(ch.PROBE)) == pytest.approx(target, abs=1e-12)
    near = target + 40e-6
    assert ch.balance_near(near, split(near), gain * 1.01) == pytest.approx(target, abs=0.5e-6)
    with pytest.raises(CharacteriseError, match="falls"):
        ch.balance(-split(0), -split(ch.PROBE))


def test_trim_table_centres_mid_scale():
    step, vos = 0.26e-3, 0.37e-3
    offsets = {code: vos + step * (code - 31.5) for code in range(TOP_CODE + 1)}
    found, trims = ch.trim_table(offsets)
    assert found == pytest.approx(vos, abs=1e-12)
    assert trims[0] == pytest.approx(-31.5 * step, rel=1e-9)
    assert trims[TOP_CODE] == pytest.approx(31.5 * step, rel=1e-9)
    assert (trims[31] + trims[32]) / 2 == pytest.approx(0, abs=1e-15)
    with pytest.raises(CharacteriseError, match="lowers the output"):
        ch.trim_table({code: -value for code, value in offsets.items()})
    del offsets[17]
    with pytest.raises(CharacteriseError, match="missing"):
        ch.trim_table(offsets)


def test_temperature_coefficient():
    assert ch.temperature_coefficient(16.0e-3, 15.9e-3, 16.23e-3) == pytest.approx(0.33e-3 / 165 / 16.0e-3)
    with pytest.raises(CharacteriseError):
        ch.temperature_coefficient(16.0e-3, -15.9e-3, 16.23e-3)


# OTA curve
SATURATION = 1.8
PEAK_GAIN = 850.0


def tanh_curve(zero, points=401, span=12e-3):
    vx = np.linspace(zero - span, zero + span, points) + 0.37e-6
    return vx, -SATURATION * np.tanh(PEAK_GAIN * (vx - zero) / SATURATION)


@pytest.mark.parametrize("zero", [129.4e-6, -2.31e-3])
def test_zero_crossing_of_inverting_curve(zero):
    vx, vout = tanh_curve(zero)
    assert ch.zero_crossing(vx, vout) == pytest.approx(zero, abs=1e-9)


def test_zero_crossing_needs_one_crossing():
    vx = np.linspace(-1e-3, 1e-3, 21)
    with pytest.raises(CharacteriseError, match="0 times"):
        ch.zero_crossing(vx, 1 + vx)
    with pytest.raises(CharacteriseError, match="2 times"):
        ch.zero_crossing(vx, vx ** 2 - 0.25e-6)


def test_gain_limit_of_tanh_curve():
    vx, vout = tanh_curve(0.1e-3, points=4001)
    limit, peak = ch.gain_limit(vx, vout, 0.1)
    # The gain of S tanh(G x / S) is G (1 - (v / S)^2), a tenth of its peak at S sqrt(0.9).
    assert limit == pytest.approx(SATURATION * math.sqrt(0.9), rel=1e-3)
    assert peak == pytest.approx(PEAK_GAIN, rel=1e-3)
    with pytest.raises(CharacteriseError, match="to the end of the sweep"):
        ch.gain_limit(vx, vout, 1e-9)
    with pytest.raises(CharacteriseError, match="monotonically"):
        ch.incremental_gain(vx, -vout)


def test_fit_curve_recovers_polynomial():
    known = [1.17e-3, 2.0e-6, -4.6e-4, 2.4e-6, 1.0e-3, -2.2e-6, -7.5e-4, 6.1e-7, 2.0e-4]
    vout = np.linspace(-1.7, 1.7, 141)
    verr = sum(value * vout ** power for power, value in enumerate(known, start=1))
    coefficients, residual, span = ch.fit_curve(vout, verr, 1.5)
    print(f"residual {residual:.3g} V over a {span * 1e3:.3f} mV span")
    assert coefficients == pytest.approx(known, rel=1e-6, abs=1e-12)
    assert residual < 1e-12
    assert span == pytest.approx(np.ptp(verr[np.abs(vout) <= 1.5]))
    assert ch.rising_everywhere(coefficients, 1.5)
    assert not ch.rising_everywhere([-value for value in coefficients], 1.5)


def test_fit_curve_reports_residual_and_needs_points():
    vout = np.linspace(-1.5, 1.5, 61)
    verr = 1.2e-3 * vout + 5e-6 * np.cos(40 * vout)
    _, residual, _ = ch.fit_curve(vout, verr, 1.5)
    assert 1e-6 < residual < 10e-6
    with pytest.raises(CharacteriseError, match="points inside the swing"):
        ch.fit_curve(vout[::8], verr[::8], 1.5)


# Loop
def two_pole(frequency, gain=600.0, first=120e3, second=180e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_crossover_of_two_pole_loop():
    frequency = np.logspace(4, math.log10(2e9), 214)
    low, high = 1e6, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    expected = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(expected / 120e3) + math.atan(expected / 180e6))
    fc, found = ch.crossover(frequency, two_pole(frequency))
    print(f"crossover {fc * 1e-6:.3f} MHz, expected {expected * 1e-6:.3f}; margin {found:.3f} deg, "
          f"expected {margin:.3f}")
    assert fc == pytest.approx(expected, rel=2e-3)
    assert found == pytest.approx(margin, abs=0.2)


def test_crossover_rejects_positive_feedback_and_missing_crossing():
    frequency = np.logspace(4, 9, 201)
    with pytest.raises(CharacteriseError, match="not a negative-feedback loop"):
        ch.crossover(frequency, -two_pole(frequency))
    with pytest.raises(CharacteriseError, match="no crossover"):
        ch.crossover(frequency, two_pole(frequency, gain=0.5))


def test_value_at_interpolates_between_points():
    frequency = np.logspace(4, 9, 201)
    values = two_pole(frequency)
    assert abs(ch.value_at(frequency, values, 1e6) - two_pole(1e6)) < 1e-3 * abs(two_pole(1e6))
    assert abs(ch.value_at(frequency, values, 1.3e6) - two_pole(1.3e6)) < 2e-3 * abs(two_pole(1.3e6))
    with pytest.raises(CharacteriseError, match="outside the sweep"):
        ch.value_at(frequency, values, 5e9)


# Slew and clock
@pytest.mark.parametrize("direction", [1, -1])
def test_slew_rate_skips_the_injected_edge(direction):
    times = np.arange(0, 100e-9, 0.1e-9)
    rate, level = 90e6, 0.7
    ramp_end = 2 * level / rate + 10e-9
    shape = np.where(times < 10e-9, -level, np.minimum(-level + rate * (times - 10e-9), level))
    # the edge adds a fast 40 mV kick at its start
    shape += 0.04 * np.clip((times - 10e-9) / 0.5e-9, 0, 1) * (times < ramp_end)
    found = ch.slew_rate(times, direction * shape, 5e-9, 95e-9)
    assert found == pytest.approx(rate, rel=1e-3)
    with pytest.raises(CharacteriseError, match="outside the record"):
        ch.slew_rate(times, shape, 5e-9, 120e-9)


def test_first_crossing_times():
    times = np.linspace(0, 400e-9, 4001)
    wave = np.interp(times % 100e-9, [0, 50e-9, 51e-9, 97e-9, 99e-9, 100e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert ch.first_crossing(times, wave, 0.9, True, 295e-9) == pytest.approx(350.5e-9, abs=1e-15)
    assert ch.first_crossing(times, wave, 0.9, False, 295e-9) == pytest.approx(298e-9, abs=1e-15)
    with pytest.raises(CharacteriseError, match="no rising crossing"):
        ch.first_crossing(times, wave, 0.9, True, 360e-9)


# ngspice output
GOOD = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nsplit0_0 = -1.2345e-03\nsplit0_1 = 9.876e-03\n"


def test_read_values():
    values = ch.read_values(GOOD, ["split0_0", "split0_1"])
    assert values == {"split0_0": -1.2345e-03, "split0_1": 9.876e-03}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("split0_1 = 9.876e-03\n", ""), "0 lines of split0_1"),
    (GOOD + "split0_1 = 9.876e-03\n", "2 lines of split0_1"),
    (GOOD.replace("9.876e-03", "9.876e-0Note: Starting dynamic gmin stepping"), "unparsable split0_1"),
    (GOOD.replace("9.876e-03", "nan"), "split0_1 is nan"),
    (GOOD + "Transient op started\n", "transient op"),
])
def test_read_values_rejects_garbled_output(text, message):
    with pytest.raises(CharacteriseError, match=message):
        ch.read_values(text, ["split0_0", "split0_1"])


SWEEP = " frequency loop_re loop_im\n 1.0e+04 5.0e+02 -1.0e+01\n 1.0e+05 3.0e+02 -2.5e+02\n"


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    (SWEEP.replace("loop_im", "gain_im"), "header"),
    (SWEEP.replace("-2.5e+02", "-2.5e+02 7"), "ragged"),
    (SWEEP.replace("3.0e+02", "3.0e+0x"), "unparsable"),
    (SWEEP.replace("3.0e+02", "nan"), "finite"),
    (SWEEP.replace("1.0e+05", "1.0e+03"), "does not rise"),
    (" frequency loop_re loop_im\n", "short record"),
])
def test_read_sweep_rejects_garbled_record(tmp_path, text, message):
    path = tmp_path / "loop.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        ch.read_sweep(path, "frequency", ["loop_re", "loop_im"])


def test_read_sweep_reads_columns(tmp_path):
    (tmp_path / "loop.txt").write_text(SWEEP)
    record = ch.read_sweep(tmp_path / "loop.txt", "frequency", ["loop_re", "loop_im"])
    assert list(record["loop_im"]) == [-10.0, -250.0]


# A stand-in for ngspice that prints the text of $FAKE_OUTPUT and exits with $FAKE_STATUS
def fake_ngspice(tmp_path, monkeypatch, output, status=0):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text('#!/bin/sh\nprintf "%s" "$FAKE_OUTPUT"\nexit "$FAKE_STATUS"\n')
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_OUTPUT", output)
    monkeypatch.setenv("FAKE_STATUS", str(status))
    (tmp_path / "run").mkdir()
    return tmp_path / "run"


@pytest.mark.parametrize("output, status, temp, message", [
    (GOOD, 1, 27, "exited with 1"),
    (GOOD + "Error: no such vector split0_2\n", 0, 27, "reports 'Error'"),
    (GOOD, 0, -40, "expected"),
    ("", 0, 27, "analysis ran at"),
    (GOOD, 0, (27, -40), "expected"),
])
def test_run_ngspice_fails_on_bad_run(tmp_path, monkeypatch, output, status, temp, message):
    folder = fake_ngspice(tmp_path, monkeypatch, output, status)
    with pytest.raises(TrimError, match=message):
        deck.run_ngspice(folder, "probe", "* probe\n.end\n", temp, print)
    assert (folder / "probe.sp").read_text() == "* probe\n.end\n"


def test_run_ngspice_returns_output(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, GOOD + "Doing analysis at TEMP = -40.000000 and TNOM = 27.0\n")
    out = deck.run_ngspice(folder, "probe", "* probe\n.end\n", (27, -40), print)
    assert ch.read_values(out, ["split0_0"])["split0_0"] == -1.2345e-03
    assert (folder / "probe.log").read_text() == out


# Parameter file
def parameters():
    params = {name: 1e-3 * (index + 1) for index, name in enumerate(ch.NAMES)}
    params.update(c1=4, c2=11, c3=4, temp=27.0)
    return params


def test_write_parameters_names_each_once(tmp_path):
    path = tmp_path / "params.txt"
    ch.write_parameters(parameters(), path, "tt")
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    pairs = [line.split() for line in lines if not line.startswith("#")]
    assert any("model/characterise.py" in line for line in comments)
    assert any("tt" in line for line in comments)
    assert [name for name, _ in pairs] == list(ch.NAMES)
    values = {name: float(value) for name, value in pairs}
    assert values["c2"] == 11 and values["trim63"] == parameters()["trim63"]


@pytest.mark.parametrize("change, message", [
    ({"extra": 1.0}, "unknown"),
    ({"c2": 0}, "positive count"),
    ({"sr": math.inf}, "sr is inf"),
])
def test_write_parameters_refuses_bad_set(tmp_path, change, message):
    params = parameters()
    params.update(change)
    with pytest.raises(CharacteriseError, match=message):
        ch.write_parameters(params, tmp_path / "params.txt", "tt")
    assert not (tmp_path / "params.txt").exists()


def test_write_parameters_refuses_missing_name(tmp_path):
    params = parameters()
    del params["trim_tc"]
    with pytest.raises(CharacteriseError, match="missing"):
        ch.write_parameters(params, tmp_path / "params.txt", "tt")


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_TEMP"])
def test_main_fails_without_environment(tmp_path, monkeypatch, missing):
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice")),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")]:
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    assert ch.main() == 1
    assert not (tmp_path / "params.txt").exists()
