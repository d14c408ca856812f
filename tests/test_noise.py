"""Noise breakdown tests"""

import math

import pytest

from measure import noise
from measure.waveform import FILTER_POLE, MeasureError

# integrated output noise in V, as the bench prints it
CONTRIBUTIONS = """\
inoise_total = 6.0e+03
onoise_total = 5.0e-05
onoise_total.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt = 3.0e-05
onoise_total.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id = 2.4e-05
onoise_total.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf = 1.8e-05
onoise_total.m.xs4p.xmn.msky130_fd_pr__nfet_01v8 = 3.0e-05
onoise_total.m.xs4p.xmn.msky130_fd_pr__nfet_01v8.id = 3.0e-05
onoise_total_r.xota.xrza.rbody = 2.0e-05
onoise_total_r.xota.xrza.rbody_thermal = 2.0e-05
onoise_total_r.xota.xrza.rhead = 1.9e-05
onoise_total_r.xota.xrza.rhead_thermal = 1.9e-05
"""


def variance(*values):
    return sum(value * value for value in values)


def test_generators_group_by_block_and_kind():
    values, total = noise.contributions(CONTRIBUTIONS)
    blocks, devices = noise.breakdown(values)
    assert total == pytest.approx(2.5e-9)
    assert blocks["pair"]["white"] == pytest.approx(variance(2.4e-5))
    assert blocks["pair"]["flicker"] == pytest.approx(variance(1.8e-5))
    assert blocks["switches"]["white"] == pytest.approx(variance(3.0e-5))
    assert blocks["nulling resistors"]["white"] == pytest.approx(variance(2.0e-5, 1.9e-5))
    assert set(devices) == {"xota.xm1", "xs4p.xmn", "xota.xrza"}


def test_figures_are_referred_through_the_recursion():
    figures = noise.measure(CONTRIBUTIONS.replace("5.0e-05", f"{math.sqrt(variance(3e-5, 3e-5, 2e-5, 1.9e-5)):.6e}"),
                            report=lambda line: None)
    expected = math.sqrt(variance(3e-5) / (1 - FILTER_POLE ** 2)) * 1e6
    assert figures["noise_pair_uv"] == pytest.approx(expected, rel=1e-6)
    assert figures["noise_flicker_uv"] == pytest.approx(math.sqrt(variance(1.8e-5) / (1 - FILTER_POLE ** 2)) * 1e6)


def test_a_total_that_the_generators_miss_fails():
    with pytest.raises(MeasureError, match="add up"):
        noise.measure(CONTRIBUTIONS, report=lambda line: None)


def test_missing_or_broken_lines_fail():
    with pytest.raises(MeasureError, match="onoise_total"):
        noise.contributions(CONTRIBUTIONS.replace("onoise_total = 5.0e-05\n", ""))
    with pytest.raises(MeasureError, match="unparsable"):
        noise.contributions(CONTRIBUTIONS.replace("= 2.4e-05", "= nan-ish"))
    with pytest.raises(MeasureError, match="no generator"):
        noise.contributions("onoise_total = 1e-5\n")
