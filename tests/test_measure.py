"""Measurement script tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import adc, psrr, response, settling
from measure.waveform import FILTER_POLE, MeasureError, final_level, held_record, tone_amplitude, tone_window

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
CLOCK_DELAY = 40e-9
PERIOD = 100e-9
GRID = 0.5e-9


def clock(time, inverted=False):
    phase = (time - CLOCK_DELAY) % PERIOD
    clk = np.interp(phase, [0, 1e-9, 50e-9, 51e-9, PERIOD], [0, VDD, VDD, 0, 0])
    return VDD - clk if inverted else clk


def grid(stop):
    return np.arange(0, stop + GRID / 2, GRID)


def updates(stop):
    rises = CLOCK_DELAY + 0.5e-9 + PERIOD * np.arange(int(stop / PERIOD) + 2)
    return rises, rises + 50e-9


def sampled_filter(stop, signal, gain, pole, start, settle=lambda k: 4e-9, transfer=1.0):
    """First-order SC output: phase 2 moves toward transfer x the new value, and 1 ns after the
    falling clk crossing the output steps to the new value and holds it through phase 1."""
    time = grid(stop)
    rises, falls = updates(stop)
    held = np.empty(len(rises))
    value = start
    for k, rise in enumerate(rises):
        value = pole * value + (1 - pole) * gain * signal(rise)
        held[k] = value

    k = np.searchsorted(rises, time, side="right") - 1
    index = np.maximum(k, 0)
    previous = np.where(k >= 1, held[np.maximum(k - 1, 0)], start)
    target = transfer * held[index]
    tau = np.array([settle(number) for number in range(len(rises))])[index]
    moving = target + (previous - target) * np.exp(-(time - rises[index]) / tau)
    output = np.where(k < 0, start, np.where(time < falls[index] + 1e-9, moving, held[index]))
    return time, output, held, rises, falls


def write(path, names, columns):
    data = np.column_stack(columns)
    np.savetxt(path, data, fmt="%.8e", header=" ".join(names), comments=" ")


# Response
def response_input(time):
    if time < response.PLUS_END:
        return response.DC_LEVEL
    if time < response.MINUS_END:
        return -response.DC_LEVEL
    return response.TONE_PEAK * math.sin(2 * math.pi * response.TONE_FREQUENCY * (time - response.MINUS_END))


def pole_for_3db():
    c = math.cos(2 * math.pi * response.TONE_FREQUENCY * PERIOD)
    b = 4 - 2 * c
    return (b - math.sqrt(b * b - 4)) / 2


def expected_gain_db(pole):
    omega = 2 * math.pi * response.TONE_FREQUENCY * PERIOD
    return 20 * math.log10((1 - pole) / abs(1 - pole * complex(math.cos(omega), -math.sin(omega))))


def write_response(path, gain, pole, stop=response.RECORD_END, inverted=False):
    time, output, *_ = sampled_filter(stop, response_input, gain, pole, start=gain * response.DC_LEVEL,
                                      transfer=0.8)
    write(path, ["time", "v(outp)-v(outn)", "v(clk)"], [time, output, clock(time, inverted)])


@pytest.mark.parametrize("gain, pole", [(0.97, pole_for_3db()), (1.02, 0.6)])
@pytest.mark.parametrize("bench", ["response", "adc"])
def test_response_known_filter(tmp_path, bench, gain, pole):
    writer, module = {"response": (write_response, response), "adc": (write_adc, adc)}[bench]
    writer(tmp_path / f"{bench}.txt", gain, pole)
    figures = module.measure(tmp_path / f"{bench}.txt")
    print(figures, expected_gain_db(pole))

    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.001)
    assert figures["gain_500k_db"] == pytest.approx(expected_gain_db(pole), abs=0.01)


@pytest.mark.parametrize("level, start", [(0.2, 0.6), (-0.3, -1.4)])
def test_final_level_of_a_decay(level, start):
    times = 1e-6 + PERIOD * np.arange(10)
    values = level + (start - level) * FILTER_POLE ** np.arange(10)
    assert final_level(times, values) == pytest.approx(level, abs=1e-5)

    # A plain mean of the same samples is far off
    assert abs(np.mean(values) - level) > 0.01


def test_final_level_refuses_short_window():
    with pytest.raises(MeasureError, match="need at least 4"):
        final_level(np.array([0.0, PERIOD, 2 * PERIOD]), np.array([0.1, 0.1, 0.1]))


def test_response_3db_point():
    assert expected_gain_db(pole_for_3db()) == pytest.approx(-10 * math.log10(2), abs=1e-9)


def test_response_refuses_inverting_filter(tmp_path):
    write_response(tmp_path / "response.txt", -1.0, pole_for_3db())
    with pytest.raises(MeasureError, match="inverts"):
        response.measure(tmp_path / "response.txt")


def test_response_inverted_clock_misreads(tmp_path):
    write_response(tmp_path / "response.txt", 0.97, pole_for_3db(), inverted=True)
    try:
        figures = response.measure(tmp_path / "response.txt")
    except MeasureError:
        return
    assert abs(figures["dc_gain_db"] - 20 * math.log10(0.97)) > 1.0


# Settling
def settling_input(time):
    up, down = settling.STEPS
    return 0.8 if up <= time < down else -0.8


def settling_case(stop, slow_update, slow_tau):
    rises, _ = updates(stop)
    slow = int(np.nonzero(rises > settling.STEPS[slow_update[0]])[0][slow_update[1]])
    return sampled_filter(stop, settling_input, 1.0, 11 / 15, start=-0.8,
                          settle=lambda k: slow_tau if k == slow else 4e-9 + 0.01e-9 * (k % 7))


def expected_errors(held, rises, stop, taus):
    errors = []
    for step in settling.STEPS:
        for k in np.nonzero(rises > step)[0][:settling.UPDATES]:
            previous, target, tau = held[k - 1], held[k], taus(k)
            early = target + (previous - target) * math.exp(-settling.SETTLE_TIME / tau)
            final = target + (previous - target) * math.exp(-50e-9 / tau)
            errors.append(abs(early - final) / abs(final))
    return errors


@pytest.mark.parametrize("slow_update, slow_tau", [((0, 2), 7e-9), ((1, 8), 15e-9)])
def test_settling_known_error(tmp_path, slow_update, slow_tau):
    stop = settling.RECORD_END
    time, output, held, rises, _ = settling_case(stop, slow_update, slow_tau)
    write(tmp_path / "settling.txt", ["time", "v(outp)-v(outn)", "v(clk)"], [time, output, clock(time)])

    slow = int(np.nonzero(rises > settling.STEPS[slow_update[0]])[0][slow_update[1]])
    errors = expected_errors(held, rises, stop, lambda k: slow_tau if k == slow else 4e-9 + 0.01e-9 * (k % 7))
    worst = int(np.argmax(errors))
    assert worst == slow_update[0] * settling.UPDATES + slow_update[1]
    assert sorted(errors)[-2] < 0.5 * errors[worst]

    figures = settling.measure(tmp_path / "settling.txt")
    print(figures, 100 * errors[worst])
    assert figures["error_pct"] == pytest.approx(100 * errors[worst], rel=1e-5)


def test_settling_refuses_step_in_phase_2(tmp_path):
    time, output, *_ = settling_case(settling.RECORD_END, (0, 2), 7e-9)
    write(tmp_path / "settling.txt", ["time", "v(outp)-v(outn)", "v(clk)"], [time, output, clock(time, True)])
    with pytest.raises(MeasureError, match="phase 1"):
        settling.measure(tmp_path / "settling.txt")


# Supply rejection
def write_psrr(path, amplitude, stop=psrr.RECORD_END, inverted=False):
    time = grid(stop)
    rises, falls = updates(stop)
    omega = 2 * math.pi * psrr.RIPPLE_FREQUENCY
    held = 1.3e-3 + amplitude * np.sin(omega * rises + 0.7) - 1.4 * FILTER_POLE ** np.arange(len(rises))

    k = np.searchsorted(rises, time, side="right") - 1
    index = np.maximum(k, 0)
    transfer = 1.3e-3 + 4 * amplitude * np.sin(omega * time + 1.9)
    output = np.where(k < 0, held[0], np.where(time < falls[index] + 1e-9, transfer, held[index]))
    supply = VDD + 0.01 * np.sin(omega * time + 0.3)
    write(path, ["time", "v(outp)-v(outn)", "v(clk)", "v(vdd)"], [time, output, clock(time, inverted), supply])


@pytest.mark.parametrize("amplitude", [37e-6, 5.1e-6])
def test_psrr_known_ripple(tmp_path, amplitude):
    write_psrr(tmp_path / "psrr.txt", amplitude)
    figures = psrr.measure(tmp_path / "psrr.txt")
    expected = 20 * math.log10(0.01 / amplitude)
    print(figures, expected)
    assert figures["psrr_db"] == pytest.approx(expected, abs=0.02)


def test_psrr_start_decay_misreads_without_fit(tmp_path):
    write_psrr(tmp_path / "psrr.txt", 5.1e-6)
    times, held = held_record(tmp_path / "psrr.txt", ["out", "clk", "vdd"], psrr.RECORD_END)
    window_times, window = tone_window(times, held["out"], psrr.RIPPLE_START, psrr.RIPPLE_FREQUENCY, psrr.RIPPLE_PERIODS)
    plain = tone_amplitude(window_times, window, psrr.RIPPLE_FREQUENCY)
    assert abs(20 * math.log10(plain / 5.1e-6)) > 1.0


def test_psrr_inverted_clock_misreads(tmp_path):
    write_psrr(tmp_path / "psrr.txt", 37e-6, inverted=True)
    figures = psrr.measure(tmp_path / "psrr.txt")
    assert abs(figures["psrr_db"] - 20 * math.log10(0.01 / 37e-6)) > 3.0


# ADC samples
def adc_input(time):
    if time < adc.STEP:
        return adc.DC_LEVEL
    return -adc.DC_LEVEL + adc.TONE_PEAK * math.sin(2 * math.pi * adc.TONE_FREQUENCY * (time - adc.STEP))


def write_adc(path, gain, pole, extra_strobe=None):
    """An ADC whose strobe is high in the phase 1 of every fourth cycle, from the one that
    ends at about 0.72 us, and that holds the output on the strobe's fall."""
    time, output, held, rises, falls = sampled_filter(adc.RECORD_END, adc_input, gain, pole,
                                                      start=gain * adc.DC_LEVEL, transfer=0.8)
    ends = [k for k, rise in enumerate(rises) if rise > 0.7e-6 and (k - 7) % 4 == 0]
    if extra_strobe is not None:
        ends = sorted(ends + [extra_strobe])
    strobe = np.zeros_like(time)
    adc_value = np.full_like(time, gain * adc.DC_LEVEL)
    for k in ends:
        high = (time >= falls[k - 1] + 1e-9) & (time < rises[k])
        strobe[high] = VDD
        after = time >= rises[k]
        adc_value[after] = held[k - 1]
    write(path, ["time", "v(ap)-v(an)", "v(strobe)", "v(clk)"], [time, adc_value, strobe, clock(time)])


def test_adc_counts_extra_strobe(tmp_path):
    write_adc(tmp_path / "adc.txt", 0.97, pole_for_3db(), extra_strobe=21)
    figures = adc.measure(tmp_path / "adc.txt")
    assert figures["strobe_slips"] == 2
    assert figures["gain_500k_db"] == pytest.approx(expected_gain_db(pole_for_3db()), abs=0.01)


def test_adc_refuses_strobe_off_the_clock(tmp_path):
    write_adc(tmp_path / "adc.txt", 0.97, pole_for_3db())
    data = np.loadtxt(tmp_path / "adc.txt", skiprows=1)
    data[:, 3] = clock(data[:, 0] - 10e-9)
    write(tmp_path / "adc.txt", ["time", "v(ap)-v(an)", "v(strobe)", "v(clk)"], data.T)
    with pytest.raises(MeasureError, match="after clk rises"):
        adc.measure(tmp_path / "adc.txt")


# Entry point and damaged records
WRITERS = {
    "response": lambda path: write_response(path, 0.97, pole_for_3db()),
    "settling": lambda path: write(path, ["time", "v(outp)-v(outn)", "v(clk)"],
                                   [settling_case(settling.RECORD_END, (0, 2), 7e-9)[0],
                                    settling_case(settling.RECORD_END, (0, 2), 7e-9)[1],
                                    clock(grid(settling.RECORD_END))]),
    "psrr": lambda path: write_psrr(path, 37e-6),
    "adc": lambda path: write_adc(path, 0.97, pole_for_3db()),
}


def run_bench(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "measure", bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(bench, result.returncode, result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("bench", sorted(WRITERS))
def test_entry_prints_figures(tmp_path, bench):
    WRITERS[bench](tmp_path / f"{bench}.txt")
    result = run_bench(bench, tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert all(math.isfinite(float(value)) for value in figures.values())
    assert set(figures) == {"response": {"dc_gain_db", "gain_500k_db"}, "settling": {"error_pct"},
                            "psrr": {"psrr_db"}, "adc": {"dc_gain_db", "gain_500k_db", "strobe_slips"}}[bench]


def damage(path, how):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if how == "missing":
        path.unlink()
        return
    if how == "short":
        lines = lines[:int(len(lines) * 0.9)]
    elif how == "unparsable":
        fields = lines[middle].split()
        lines[middle] = " ".join(fields[:-1] + ["1.2.3e-01"])
    elif how == "nan":
        fields = lines[middle].split()
        lines[middle] = " ".join(fields[:1] + ["nan"] + fields[2:])
    elif how == "columns":
        lines[middle] = " ".join(lines[middle].split()[:-1])
    elif how == "order":
        names = lines[0].split()
        lines[0] = " ".join([names[0]] + names[2:] + [names[1]])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how", ["missing", "short", "unparsable", "nan", "columns", "order"])
@pytest.mark.parametrize("bench", sorted(WRITERS))
def test_entry_refuses_damaged_record(tmp_path, bench, how):
    WRITERS[bench](tmp_path / f"{bench}.txt")
    damage(tmp_path / f"{bench}.txt", how)
    result = run_bench(bench, tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_entry_refuses_inverting_filter(tmp_path):
    write_response(tmp_path / "response.txt", -1.0, pole_for_3db())
    result = run_bench("response", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
