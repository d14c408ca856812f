"""Ullsift behavioural model tests"""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parent.parent / "model" / "ullsift.sv"

FS = 10e6
C1, C2, C3 = 4, 11, 4
POLE = C2 / (C2 + C3)

IDEAL = {
    "c1": C1,
    "c2": C2,
    "c3": C3,
    "cp": 0,
    "gain": 1e9,
    "gbw": 1e12,
    "sr": 1e12,
    "t2": 50e-9,
    "vos": 0,
    "vsat": 100,
    "trim_step": 0,
}

SETTLE_CYCLES = 150


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    binary = build / "ullsift.vvp"
    print(f"\ncompiling {MODEL.name}")
    subprocess.run(
        ["iverilog", "-g2012", "-s", "ullsift_model_tb", "-o", str(binary), str(MODEL)],
        check=True,
    )
    return binary


def write_params(path, params):
    path.write_text("".join(f"{name} {value}\n" for name, value in params.items()))
    return path


def simulate(binary, workdir, params, **plusargs):
    param_file = write_params(workdir / "params.txt", params)
    out_file = workdir / "out.txt"
    args = ["vvp", "-n", str(binary), f"+params={param_file}", f"+out={out_file}"]
    args += [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(args, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout + result.stderr
    rows = np.loadtxt(out_file, comments="#", ndmin=2)
    return {
        "rst": rows[:, 1],
        "t_sample": rows[:, 2],
        "vin": rows[:, 3],
        "t_valid": rows[:, 4],
        "vout": rows[:, 5],
    }


def ideal_response(frequency):
    """H(z) = (C1 / (C2 + C3)) z^-1/2 / (1 - p z^-1) on the unit circle."""
    z = np.exp(2j * np.pi * frequency / FS)
    return (C1 / (C2 + C3)) * z ** -0.5 / (1 - POLE / z)


def fit_harmonics(t, y, frequency, count=1):
    """Least-squares fit of a DC term and harmonics 1..count, returning complex phasors."""
    columns = [np.ones_like(t)]
    for k in range(1, count + 1):
        columns += [np.cos(2 * np.pi * k * frequency * t), np.sin(2 * np.pi * k * frequency * t)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), y, rcond=None)
    # y = Re(X exp(j w t)) with X = a - j b
    return np.array([solution[2 * k - 1] - 1j * solution[2 * k] for k in range(1, count + 1)])


def tone_response(simulator, workdir, params, frequency, periods, amplitude=0.5):
    samples = round(periods * FS / frequency)
    run = simulate(
        simulator, workdir, params,
        stim="sine", amp=amplitude, freq=frequency, cycles=SETTLE_CYCLES + samples,
    )
    steady = slice(SETTLE_CYCLES, None)
    x = fit_harmonics(run["t_sample"][steady], run["vin"][steady], frequency)[0]
    y = fit_harmonics(run["t_valid"][steady], run["vout"][steady], frequency)[0]
    return y / x


def dc_gain(simulator, workdir, params, level):
    run = simulate(simulator, workdir, params, stim="dc", level=level, cycles=400)
    return np.mean(run["vout"][-50:]) / level


def db(value):
    return 20 * math.log10(abs(value))


def test_ideal_gain(simulator, tmp_path):
    dc_db = db(dc_gain(simulator, tmp_path, IDEAL, 0.5))
    print(f"DC gain {dc_db:+.6f} dB")
    assert abs(dc_db) < 0.001

    for frequency in (500e3, 2.5e6):
        measured = db(tone_response(simulator, tmp_path, IDEAL, frequency, periods=10)) - dc_db
        expected = db(ideal_response(frequency))
        print(f"gain at {frequency / 1e3:.0f} kHz {measured:+.5f} dB, expected {expected:+.5f} dB")
        assert abs(measured - expected) < 0.01


def test_capacitor_ratio_error(simulator, tmp_path):
    params = dict(IDEAL, c3=2 * C3)
    measured = db(dc_gain(simulator, tmp_path, params, 0.5))
    print(f"DC gain with c3 = {2 * C3}: {measured:+.4f} dB")
    assert abs(measured - db(0.5)) < 0.05


def test_half_sample_delay(simulator, tmp_path):
    frequency = 500e3
    response = tone_response(simulator, tmp_path, IDEAL, frequency, periods=10)
    expected = ideal_response(frequency)
    gain_error = db(response) - db(expected)
    phase_error = math.degrees(np.angle(response / expected))
    print(
        f"500 kHz: phase {math.degrees(np.angle(response)):+.3f} deg, "
        f"expected {math.degrees(np.angle(expected)):+.3f} deg, gain error {gain_error:+.5f} dB"
    )
    assert abs(gain_error) < 0.01
    assert abs(phase_error) < 2.0


def harmonic_levels(simulator, workdir, params):
    frequency = 100.1e3
    samples = 4000
    run = simulate(
        simulator, workdir, params,
        stim="sine", amp=0.8, freq=frequency, cycles=SETTLE_CYCLES + samples,
    )
    steady = slice(SETTLE_CYCLES, None)
    phasors = fit_harmonics(run["t_valid"][steady], run["vout"][steady], frequency, count=9)
    return [db(phasor / phasors[0]) for phasor in phasors[1:]]


def test_slew_distortion(simulator, tmp_path):
    base = dict(IDEAL, gain=1e4, gbw=100e6)
    fast = harmonic_levels(simulator, tmp_path, dict(base, sr=1e9))
    slow = harmonic_levels(simulator, tmp_path, dict(base, sr=0.8e6))
    print(f"HD3 with sr 1e9 V/s {fast[1]:.1f} dBc, with sr 0.8e6 V/s {slow[1]:.1f} dBc")
    print(f"worst harmonic with sr 1e9 V/s {max(fast):.1f} dBc")
    assert slow[1] > fast[1] + 20
    assert max(fast) < -100


def test_finite_gain(simulator, tmp_path):
    # At DC the summing node sits at -V/A in both phases, so the charge on cp never
    # moves and drops out: V/Vin = (C1/C3) / (1 + (C1 + C3) / (A C3)).
    gain = 100
    params = dict(IDEAL, gain=gain, cp=2)
    expected = db((C1 / C3) / (1 + (C1 + C3) / (gain * C3)))
    measured = db(dc_gain(simulator, tmp_path, params, 0.1))
    print(f"DC gain with A = {gain}: {measured:+.5f} dB, expected {expected:+.5f} dB")
    assert abs(measured - expected) < 0.01


@pytest.mark.parametrize("code", [0, 31, 32, 63])
def test_reset_comparator(simulator, tmp_path, code):
    params = dict(IDEAL, gain=1e4, vsat=1.0, vos=2e-3, trim_step=0.26e-3)
    run = simulate(simulator, tmp_path, params, stim="dc", cycles=4, rst_cycles=4, trim=code)
    offset = params["vos"] + params["trim_step"] * (code - 31.5)
    expected = params["vsat"] * math.tanh(params["gain"] * offset / params["vsat"])
    observed = run["vout"][-1]
    print(f"trim code {code}: input offset {offset * 1e3:+.3f} mV, vout {observed:+.6f} V")
    assert all(run["rst"] == 1)
    assert np.sign(observed) == np.sign(offset)
    assert observed == pytest.approx(expected, rel=1e-9)


BAD_FILES = {
    "missing file": None,
    "missing gbw": {name: value for name, value in IDEAL.items() if name != "gbw"},
    "unknown name": dict(IDEAL, bandwidth=1e8),
    "unparsable value": dict(IDEAL, gain="abc"),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_parameters(simulator, tmp_path, case):
    params = BAD_FILES[case]
    param_file = tmp_path / "params.txt"
    if params is not None:
        write_params(param_file, params)
    result = subprocess.run(
        ["vvp", "-n", str(simulator), f"+params={param_file}", f"+out={tmp_path / 'out.txt'}"],
        capture_output=True, text=True, timeout=60,
    )
    message = (result.stdout + result.stderr).strip().splitlines()
    print(f"{case}: exit code {result.returncode}, {message[0] if message else 'no message'}")
    assert result.returncode != 0 or "FATAL" in result.stdout
