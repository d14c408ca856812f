"""Start-up measurement tests"""

import numpy as np
import pytest

from measure import startup
from measure.waveform import MeasureError

VDD = 1.8
PERIOD = 100e-9
CLOCK_DELAY = 20e-9
GRID = 0.5e-9


def clock(time):
    phase = (time - CLOCK_DELAY) % PERIOD
    return np.interp(phase, [0, 1e-9, 50e-9, 51e-9, PERIOD], [0, VDD, VDD, 0, 0])


def decay(time, start, tau, spike=0.0):
    """Output offset from vcm decaying from the ramp's end, with a spike in every phase 2."""
    offset = np.where(time < startup.RAMP_END, start, start * np.exp(-(time - startup.RAMP_END) / tau))
    in_phase_2 = clock(time) > VDD / 2
    return offset + spike * in_phase_2


def write(path, plus, minus, time):
    data = np.column_stack([time, plus, minus, clock(time)])
    np.savetxt(path, data, fmt="%.8e", header="time v(outp)-v(vcm) v(outn)-v(vcm) v(clk)", comments=" ")


def crossing_time(start, tau):
    return tau * np.log(start / startup.BAND)


# Check a known settling time, with the slower output on either side
@pytest.mark.parametrize("slow", ["plus", "minus"])
def test_known_settle_time(tmp_path, slow):
    time = np.arange(0, startup.RECORD_END + GRID / 2, GRID)
    fast = decay(time, 0.3, 0.2e-6)
    late = decay(time, -0.5, 0.6e-6)
    plus, minus = (late, fast) if slow == "plus" else (fast, late)
    write(tmp_path / "startup.txt", plus, minus, time)
    settle = startup.measure(tmp_path / "startup.txt")["settle_us"]
    expected = crossing_time(0.5, 0.6e-6) * 1e6
    assert abs(settle - expected) <= 0.11
    assert abs(settle - 2 * expected) > 0.5


# Check that phase-2 spikes beyond the band are not read
def test_spikes_in_phase_2_are_not_read(tmp_path):
    time = np.arange(0, startup.RECORD_END + GRID / 2, GRID)
    plus = decay(time, 0.4, 0.3e-6, spike=0.05)
    write(tmp_path / "startup.txt", plus, plus, time)
    settle = startup.measure(tmp_path / "startup.txt")["settle_us"]
    assert abs(settle - crossing_time(0.4, 0.3e-6) * 1e6) <= 0.11


# Check that a record still outside the band at its end fails
def test_unsettled_record_fails(tmp_path):
    time = np.arange(0, startup.RECORD_END + GRID / 2, GRID)
    plus = decay(time, 0.3, 0.2e-6)
    minus = np.full_like(time, 0.025)
    write(tmp_path / "startup.txt", plus, minus, time)
    with pytest.raises(MeasureError):
        startup.measure(tmp_path / "startup.txt")


# Check that a short or missing record fails
def test_short_or_missing_record_fails(tmp_path):
    time = np.arange(0, 6e-6, GRID)
    write(tmp_path / "startup.txt", decay(time, 0.3, 0.2e-6), decay(time, 0.3, 0.2e-6), time)
    with pytest.raises(MeasureError):
        startup.measure(tmp_path / "startup.txt")
    with pytest.raises(MeasureError):
        startup.measure(tmp_path / "absent.txt")


# Check the common-mode error over the last 1 us, held samples only, either sign
@pytest.mark.parametrize("level", [6.5e-3, -8.25e-3])
def test_common_mode_error(tmp_path, level):
    time = np.arange(0, startup.RECORD_END + GRID / 2, GRID)
    plus = decay(time, 0.3, 0.2e-6, spike=0.05) + level + 2e-3
    minus = decay(time, -0.3, 0.2e-6, spike=0.05) + level - 2e-3
    write(tmp_path / "startup.txt", plus, minus, time)
    error = startup.measure(tmp_path / "startup.txt")["cm_error_mv"]
    assert error == pytest.approx(level * 1e3, abs=1e-3)
