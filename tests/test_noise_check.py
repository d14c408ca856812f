"""Noise cross-check tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import noise_check  # noqa: E402
from noise_check import CheckError  # noqa: E402

CELLS = """\
.subckt tgate a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends tgate
.subckt ota inp inn out1a out1b outp outn vctl vbref vrep iota vdd vss
* input pair
xm1 out1a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1
xm3 out1a vcm1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20
+ l=1
xrza out1a za vss sky130_fd_pr__res_high_po w=1.41 l=1.76
xcca za outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
.ends ota
"""

DECK = """\
* run at tt
.option seed=1 num_threads=1 klu
.temp 27
.include cells.spice
vdcp sp1 incm pwl(0 0.1 2u 0.1)
vacp sp sp1 sin(0 0.1 500k 4u)
vdcn sn1 incm pwl(0 -0.1 2u -0.1)
vacn sn sn1 sin(0 -0.1 500k 4u)
rinp inp sp 1k
.ic v(outp)=1.0 v(outn)=0.8 v(xdut.sump)=0.45
.control
tran 0.2n 9u 0 2n
.endc
.end
"""

SPECTRUM = """\
frequency = 1.0000000000e+08
inoise_spectrum = 3.0e-02
onoise.m.xota.xm3.msky130_fd_pr__nfet_01v8_lvt = 5.0e-08
onoise.m.xota.xm3.msky130_fd_pr__nfet_01v8_lvt.1overf = 3.0e-09
onoise.m.xota.xm3.msky130_fd_pr__nfet_01v8_lvt.id = 4.0e-08
onoise_r.xota.xrza.rbody = 3.0e-08
onoise_r.xota.xrza.rbody_thermal = 3.0e-08
onoise_spectrum = {total}
"""


def test_largest_devices_until_the_share_is_held():
    devices = {"xota.xm3": 0.4, "xota.xm4": 0.4, "xota.xm1": 0.15, "xdac.xm9": 0.05}
    assert noise_check.choose(devices, 1.0) == ["xota.xm3", "xota.xm4", "xota.xm1"]
    assert noise_check.choose(devices, 1.0, share=0.8) == ["xota.xm3", "xota.xm4"]
    with pytest.raises(CheckError):
        noise_check.choose(devices, 2.0)


def test_ota_devices_give_the_nodes_a_noise_current_crosses():
    devices = noise_check.ota_devices(CELLS, "cells.spice")
    assert devices["xm1"] == ("pmos", "sky130_fd_pr__pfet_01v8_lvt", ("out1a", "tail"))
    assert devices["xm3"] == ("nmos", "sky130_fd_pr__nfet_01v8_lvt", ("out1a", "vss"))
    assert devices["xrza"] == ("resistor", "sky130_fd_pr__res_high_po", ("out1a", "za"))
    assert devices["xcca"][0] == "other"
    assert "xn" not in devices


def test_probe_lines_go_inside_the_ota_only():
    text = noise_check.with_ota_lines(CELLS, ["iprobe_xm3 out1a vss dc 0 ac 0"], "cells.spice")
    lines = text.splitlines()
    assert lines.index("iprobe_xm3 out1a vss dc 0 ac 0") == lines.index(".ends ota") - 1
    with pytest.raises(CheckError):
        noise_check.with_ota_lines(CELLS + CELLS, [], "cells.spice")


def test_densities_are_read_as_squares_and_must_add_up():
    total = math.sqrt(3e-9 ** 2 + 4e-8 ** 2 + 3e-8 ** 2)
    values, summed = noise_check.densities(SPECTRUM.format(total=total))
    assert values[("xota.xm3", "id")] == pytest.approx(1.6e-15)
    assert values[("xota.xrza", "rbody_thermal")] == pytest.approx(9e-16)
    assert summed == pytest.approx(sum(values.values()))
    with pytest.raises(CheckError):
        noise_check.densities(SPECTRUM.format(total=2 * total))


def test_deck_is_split_and_the_seed_replaced():
    header, bench, control, tail = noise_check.split_deck(DECK, "run.sp")
    assert header[-1] == ".temp 27"
    assert control == ["tran 0.2n 9u 0 2n"]
    assert tail == [".end"]
    assert noise_check.temperature(header, "run.sp") == 27
    assert noise_check.with_seed(header, 5, "run.sp")[1] == ".option seed=5 num_threads=1 klu"
    with pytest.raises(CheckError):
        noise_check.with_seed(header[:1], 5, "run.sp")
    with pytest.raises(CheckError):
        noise_check.split_deck(DECK.replace(".endc\n", ""), "run.sp")


def test_inputs_are_held_at_the_common_mode():
    _, bench, _, _ = noise_check.split_deck(DECK, "run.sp")
    lines = noise_check.quiet_inputs(bench, "run.sp")
    assert lines[:4] == ["vdcp sp1 incm 0", "vacp sp sp1 0", "vdcn sn1 incm 0", "vacn sn sn1 0"]
    assert "rinp inp sp 1k" in lines
    assert ".ic v(outp)=0.9 v(outn)=0.9 v(xdut.sump)=0.45" in lines
    with pytest.raises(CheckError):
        noise_check.quiet_inputs(bench[1:], "run.sp")


def test_held_source_density():
    sigma = noise_check.source_sigma(1e-22, step=0.2e-9)
    assert 2 * sigma ** 2 * 0.2e-9 == pytest.approx(1e-22)


def test_relative_error_matches_a_simulated_recursion():
    pole, count, trials = noise_check.FILTER_POLE, 200, 4000
    generator = np.random.default_rng(3)
    drive = generator.standard_normal((trials, count + 50))
    state = np.zeros((trials, count + 50))
    for k in range(1, count + 50):
        state[:, k] = pole * state[:, k - 1] + drive[:, k]
    held = state[:, 50:]
    rms = np.sqrt(np.mean((held - held.mean(axis=1, keepdims=True)) ** 2, axis=1))
    assert np.std(rms) / np.mean(rms) == pytest.approx(noise_check.relative_error(count), rel=0.1)
