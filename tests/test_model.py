"""Ullsift behavioural model tests"""

import math
import re

import numpy as np
import pytest

from model import run
from model.run import ModelError

FS = 10e6
C1, C2, C3 = 4, 11, 4
T2 = 45e-9
SETTLE_CYCLES = 200
SAMPLES = 4096


def ideal(**changes):
    """Parameters of an ideal OTA: huge gain, fast one-pole loop, no slew limit, no offset."""
    params = {"c1": C1, "c2": C2, "c3": C3, "cp": 0, "vos": 0, "curve1": 1e-9}
    params.update({f"curve{k}": 0 for k in range(2, 10)})
    params.update(swing=100, crossover=1e12, margin=90, sr=1e15, t2=T2)
    params.update({f"trim{k}": 0 for k in range(64)})
    params.update(trim_tc=0, temp=27)
    params.update(changes)
    return params


def write_params(path, params, extra_lines=()):
    lines = [f"{name} {value}" for name, value in params.items()] + list(extra_lines)
    path.write_text("# model test parameters\n" + "\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    print(f"\ncompiling {run.SOURCE.name}")
    return run.build(tmp_path_factory.mktemp("build"))


def simulate(binary, folder, params, **plusargs):
    return run.simulate(binary, write_params(folder / "params.txt", params), folder, **plusargs)


def ideal_response(frequency, c1=C1, c2=C2, c3=C3):
    """H(z) = (C1 / (C2 + C3)) z^-1/2 / (1 - p z^-1) on the unit circle."""
    z = np.exp(2j * np.pi * frequency / FS)
    return (c1 / (c2 + c3)) * z ** -0.5 / (1 - c2 / (c2 + c3) / z)


def phasor(times, values, frequency):
    """Complex amplitude at one frequency over a record of whole periods."""
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * times))


def tone_response(binary, folder, params, frequency, periods=10, amplitude=0.5, **plusargs):
    samples = round(periods * FS / frequency)
    record = simulate(binary, folder, params, stim="sine", amp=amplitude, freq=frequency,
                      cycles=SETTLE_CYCLES + samples, **plusargs)
    steady = slice(SETTLE_CYCLES, None)
    x = phasor(record["t_sample"][steady], record["vin"][steady], frequency)
    y = phasor(record["t_valid"][steady], record["vout"][steady], frequency)
    return y / x


def dc_gain(binary, folder, params, level):
    record = simulate(binary, folder, params, stim="dc", level=level, cycles=400)
    return record["vout"][-1] / level


def harmonics(values, cycles, count=5):
    """Amplitudes of harmonics 1..count of a coherent record."""
    amplitudes = run.bin_amplitudes(values)
    return [amplitudes[k * cycles] for k in range(1, count + 1)]


def db(value):
    return 20 * math.log10(abs(value))


# Ideal response
def test_ideal_gain(binary, tmp_path):
    dc_db = db(dc_gain(binary, tmp_path, ideal(), 0.5))
    print(f"DC gain {dc_db:+.6f} dB")
    assert abs(dc_db) < 0.001

    for frequency in (500e3, 2.5e6):
        measured = db(tone_response(binary, tmp_path, ideal(), frequency)) - dc_db
        expected = db(ideal_response(frequency))
        print(f"gain at {frequency / 1e3:.0f} kHz {measured:+.5f} dB, expected {expected:+.5f} dB")
        assert abs(measured - expected) < 0.01


def test_half_sample_delay(binary, tmp_path):
    frequency = 500e3
    response = tone_response(binary, tmp_path, ideal(), frequency)
    expected = ideal_response(frequency)
    phase_error = math.degrees(np.angle(response / expected))
    print(f"500 kHz: phase {math.degrees(np.angle(response)):+.3f} deg, "
          f"expected {math.degrees(np.angle(expected)):+.3f} deg")
    assert abs(phase_error) < 0.1


def test_capacitor_ratio_error(binary, tmp_path):
    params = ideal(c3=2 * C3)
    dc_db = db(dc_gain(binary, tmp_path, params, 0.5))
    print(f"DC gain with c3 = {2 * C3}: {dc_db:+.4f} dB, expected {db(0.5):+.4f} dB")
    assert abs(dc_db - db(0.5)) < 0.001

    measured = db(tone_response(binary, tmp_path, params, 500e3))
    expected = db(ideal_response(500e3, c3=2 * C3))
    print(f"gain at 500 kHz with c3 = {2 * C3}: {measured:+.4f} dB, expected {expected:+.4f} dB")
    assert abs(measured - expected) < 0.01


# Clock phases
# With the input held for a whole cycle, an update made on the falling edge and shown at
# once gives the same rows as the real one, so vin is driven elsewhere in phase 2 and the
# output is also read at the end of phase 2.
def test_phases(binary, tmp_path):
    frequency = 500e3
    clean = simulate(binary, tmp_path, ideal(), stim="sine", amp=0.5, freq=frequency, cycles=60)
    driven = simulate(binary, tmp_path, ideal(), stim="sine", amp=0.5, freq=frequency, cycles=60, vin_ph2=0.37)
    moved = np.max(np.abs(driven["vout"] - clean["vout"]))
    print(f"largest output change with vin driven in phase 2: {moved:.3g} V")
    assert moved == 0

    early = np.max(np.abs(clean["vout_ph2"] - clean["vout"]))
    print(f"largest change between the end of phase 1 and the end of phase 2: {early:.3g} V")
    assert early == 0

    # first update from the first sample only
    step = simulate(binary, tmp_path, ideal(), stim="dc", level=0.3, cycles=3)
    expected = C1 / (C2 + C3) * 0.3
    print(f"first held outputs {step['vout']}, expected 0 then {expected:.6f}")
    assert step["vout"][0] == 0
    assert step["vout"][1] == pytest.approx(expected, rel=1e-6)


# Settling
def clipped_loop(distance, crossover, margin, sr, t2=T2, steps=4000):
    """Output of the slew-clipped loop after t2 from rest, by RK4 integration."""
    wc = 2 * math.pi * crossover
    if margin >= 90:
        unity, second_pole = wc, None
    else:
        phase = math.radians(margin)
        unity, second_pole = wc / math.sin(phase), wc * math.tan(phase)

    def rates(ramp, output):
        drive = min(max(unity * (distance - output), -sr), sr)
        if second_pole is None:
            return drive, drive
        return drive, second_pole * (ramp - output)

    h = t2 / steps
    ramp = output = 0.0
    for _ in range(steps):
        a = rates(ramp, output)
        b = rates(ramp + h / 2 * a[0], output + h / 2 * a[1])
        c = rates(ramp + h / 2 * b[0], output + h / 2 * b[1])
        d = rates(ramp + h * c[0], output + h * c[1])
        ramp += h / 6 * (a[0] + 2 * b[0] + 2 * c[0] + d[0])
        output += h / 6 * (a[1] + 2 * b[1] + 2 * c[1] + d[1])
    return output


CRITICAL_MARGIN = math.degrees(math.acos(math.sqrt(5) - 2))


@pytest.mark.parametrize("margin", [45.0, CRITICAL_MARGIN, 85.0, 90.0])
@pytest.mark.parametrize("sr", [1e15, 3e7])
def test_settling(binary, tmp_path, margin, sr):
    crossover = 15e6
    level = 3.75
    params = ideal(crossover=crossover, margin=repr(margin), sr=sr)
    record = simulate(binary, tmp_path, params, stim="dc", level=level, cycles=2)
    target = C1 * level / (C2 + C3) / (1 + 1e-9 * (C1 + C2 + C3) / (C2 + C3))
    expected = clipped_loop(target, crossover, margin, sr)
    print(f"margin {margin:.3f} deg, sr {sr:.0e} V/s: error left {target - record['vout'][1]:+.6e} V, "
          f"expected {target - expected:+.6e} V")
    assert record["vout"][1] == pytest.approx(expected, abs=1e-7)


# A slew limit far below the tone's slope turns the output into a triangle of sr * t2 a
# sample, whose fundamental is 8 / pi^2 of its peak and whose third harmonic is 1/9 of that.
def test_slew_triangle(binary, tmp_path):
    cycles = 41
    frequency = cycles * FS / SAMPLES
    start = 1000
    sr = 0.4e6

    record = simulate(binary, tmp_path, ideal(sr=sr), stim="sine", amp=0.8, freq=frequency, cycles=start + SAMPLES)
    first, second, third, *_ = harmonics(record["vout"][start:], cycles)
    peak = sr * T2 * FS / (4 * frequency)
    print(f"sr {sr:.1e} V/s: fundamental {first:.5f} V, triangle {8 / math.pi ** 2 * peak:.5f} V, "
          f"HD3 {db(third / first):.3f} dBc, triangle {db(1 / 9):.3f} dBc")
    assert first == pytest.approx(8 / math.pi ** 2 * peak, rel=2e-3)
    assert abs(db(third / first) - db(1 / 9)) < 0.1

    record = simulate(binary, tmp_path, ideal(), stim="sine", amp=0.8, freq=frequency, cycles=SETTLE_CYCLES + SAMPLES)
    first, second, third, *_ = harmonics(record["vout"][SETTLE_CYCLES:], cycles)
    print(f"no slew limit: HD3 {db(max(third, 1e-300) / first):.1f} dBc")
    assert third < first * 1e-10


# Static OTA
def test_finite_gain(binary, tmp_path):
    # At DC the summing node sits at -V/A in both phases, so the charge on cp never
    # moves and drops out: V/Vin = (C1/C3) / (1 + (C1 + C3) / (A C3)).
    gain = 100
    params = ideal(curve1=1 / gain, cp=2)
    expected = db((C1 / C3) / (1 + (C1 + C3) / (gain * C3)))
    measured = db(dc_gain(binary, tmp_path, params, 0.1))
    print(f"DC gain with A = {gain}: {measured:+.5f} dB, expected {expected:+.5f} dB")
    assert abs(measured - expected) < 0.001


@pytest.mark.parametrize("level", [2.0, -2.0])
def test_rail(binary, tmp_path, level):
    swing = 1.0
    record = simulate(binary, tmp_path, ideal(swing=swing), stim="dc", level=level, cycles=100)
    print(f"input {level:+.1f} V with a swing of {swing} V: held outputs end at {record['vout'][-1]:+.6f} V")
    assert record["vout"][-1] == math.copysign(swing, level)
    assert np.all(np.abs(record["vout"]) <= swing)


# At low frequency the loop holds V + (C1 + C3) / C3 * curve(V) = (C1 / C3) Vin, so with
# curve(V) = V / A + k V^3 and C1 = C3 a tone of peak a out has HD3 = k a^2 / (2 (1 + 2 / A)).
def test_cubic_distortion(binary, tmp_path):
    cycles = 7
    frequency = cycles * FS / SAMPLES
    gain, cubic, peak = 1e6, 3.125e-3, 0.8
    record = simulate(binary, tmp_path, ideal(curve1=1 / gain, curve3=cubic), stim="sine", amp=peak,
                      freq=frequency, cycles=SETTLE_CYCLES + SAMPLES)
    first, second, third, *_ = harmonics(record["vout"][SETTLE_CYCLES:], cycles)
    expected = cubic * first ** 2 / (2 * (1 + 2 / gain))
    print(f"cubic {cubic:g} V^-2 at {frequency / 1e3:.2f} kHz: HD3 {db(third / first):.3f} dBc, "
          f"expected {db(expected):.3f} dBc, HD2 {db(max(second, 1e-300) / first):.1f} dBc")
    assert abs(db(third / first) - db(expected)) < 0.5
    assert second < first * 1e-8


# Reset and trim
def inverse_curve(curve, swing, x):
    """Output of the OTA for input error x, clamped at the swing."""
    roots = np.roots([curve.get(k, 0.0) for k in range(9, 0, -1)] + [-x])
    real = [root.real for root in roots if abs(root.imag) < 1e-9 and abs(root.real) <= swing]
    if not real:
        return math.copysign(swing, x)
    assert len(real) == 1
    return real[0]


@pytest.mark.parametrize("curve", [{1: 1e-3}, {1: 1e-3, 3: 2e-4}], ids=["linear", "cubic"])
def test_rst_sign(binary, tmp_path, curve):
    vos, step, trim_tc, temp, swing = 2e-3, 0.3e-3, -3e-3, 27.0, 1.4
    trims = {f"trim{k}": step * (k - 31.5) for k in range(64)}
    params = ideal(vos=vos, swing=swing, trim_tc=trim_tc, temp=temp, **trims,
                   **{f"curve{k}": value for k, value in curve.items()})
    path = write_params(tmp_path / "params.txt", params)
    codes = [0, 20, 24, 25, 31, 32, 63]

    default = run.rst_outputs(binary, path, tmp_path, codes)
    for temperature in (temp, 127.0):
        observed = run.rst_outputs(binary, path, tmp_path, codes, temp=temperature)
        if temperature == temp:
            assert list(observed) == list(default)
        for code, value in zip(codes, observed):
            offset = vos + step * (code - 31.5) * (1 + trim_tc * (temperature - temp))
            expected = inverse_curve(curve, swing, offset)
            print(f"{temperature:5.1f} C, code {code:2d}: offset {offset * 1e3:+.4f} mV, "
                  f"vout {value:+.6f} V, expected {expected:+.6f} V")
            assert np.sign(value) == np.sign(offset)
            assert value == pytest.approx(expected, rel=1e-9, abs=1e-12)

    # code 24 changes sign between the two temperatures
    assert run.rst_signs(binary, path, tmp_path, [24]) == [-1]
    assert run.rst_sign(binary, path, tmp_path, 24, temp=127.0) == 1


# Bad parameter files
def bad_file(**changes):
    params = ideal()
    for name, value in changes.items():
        if value is None:
            del params[name]
        else:
            params[name] = value
    return params


BAD_FILES = {
    "missing file": (None, [], "cannot open parameter file"),
    "missing swing": (bad_file(swing=None), [], "'swing' is missing"),
    "missing trim17": (bad_file(trim17=None), [], "'trim17' is missing"),
    "missing curve9": (bad_file(curve9=None), [], "'curve9' is missing"),
    "unknown name": (bad_file(gain=3000), [], "unknown parameter 'gain'"),
    "repeated name": (ideal(), ["trim5 0"], "'trim5' is given twice"),
    "garbled value": (bad_file(vos="abc"), [], "value 'abc' of parameter 'vos'"),
    "trailing text": (bad_file(sr="2e8V"), [], "value '2e8V' of parameter 'sr'"),
    "infinite value": (bad_file(crossover="1e400"), [], "parameter 'crossover' is not a finite"),
    "fractional units": (bad_file(c2="11.5"), [], "parameter 'c2' is not a unit count"),
    "three fields": (bad_file(vos=None), ["vos 1e-3 V"], "is not a 'name value' pair"),
    "zero swing": (bad_file(swing=0), [], "swing, crossover and sr must be positive"),
    "zero margin": (bad_file(margin=0), [], "margin is 0 degrees"),
    "long t2": (bad_file(t2=60e-9), [], "t2 is 6e-08 s"),
    "negative cp": (bad_file(cp=-0.1), [], "cp is -0.1"),
    "non-monotone curve": (bad_file(curve1=1e-3, curve3=-1e-3), [], "OTA curve does not rise"),
    "flat curve": (bad_file(curve1=0), [], "OTA curve does not rise"),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_parameters(binary, tmp_path, case):
    params, extra_lines, message = BAD_FILES[case]
    path = tmp_path / "params.txt"
    if params is not None:
        write_params(path, params, extra_lines)
    with pytest.raises(ModelError, match=re.escape(message)) as failure:
        run.simulate(binary, path, tmp_path, cycles=2)
    print(f"{case}: {failure.value}")


@pytest.mark.parametrize("temp, message", [("hot", "+temp"), (-300, "below absolute zero")])
def test_bad_temperature(binary, tmp_path, temp, message):
    path = write_params(tmp_path / "params.txt", ideal(trim_tc=-1e-3))
    with pytest.raises(ModelError, match=re.escape(message)) as failure:
        run.simulate(binary, path, tmp_path, cycles=2, temp=temp)
    print(f"+temp={temp}: {failure.value}")
