"""Model run helper tests"""

import math
import time
from pathlib import Path

import numpy as np
import pytest

from model import run
from model.run import ModelError

FS = 10e6
SAMPLES = 4096
CYCLES = 41
TYPICAL = Path(__file__).parent / "cases" / "model_typical.txt"


def tone(cycles, harmonics=(), samples=SAMPLES, peak=0.8, offset=0.013):
    """Record of a tone with (order, dBc) harmonics."""
    n = np.arange(samples)
    values = offset + peak * np.sin(2 * np.pi * cycles * n / samples + 0.3)
    for order, level in harmonics:
        values += peak * 10 ** (level / 20) * np.cos(2 * np.pi * order * cycles * n / samples + 1.1 * order)
    return values


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    print(f"\ncompiling {run.SOURCE.name}")
    return run.build(tmp_path_factory.mktemp("build"))


def ideal_params(path):
    params = {"c1": 4, "c2": 11, "c3": 4, "cp": 0, "vos": 0, "curve1": 1e-9}
    params.update({f"curve{k}": 0 for k in range(2, 10)})
    params.update(swing=100, crossover=1e12, margin=90, sr=1e15, t2=45e-9)
    params.update({f"trim{k}": 0 for k in range(64)})
    params.update(trim_tc=0, temp=27)
    path.write_text("".join(f"{name} {value}\n" for name, value in params.items()))
    return path


# Numeric helpers
def test_tone_amplitude():
    values = tone(CYCLES)
    amplitude = run.tone_amplitude(values, CYCLES)
    print(f"tone of 0.8 V peak with a DC offset reads {amplitude:.12f} V")
    assert amplitude == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("harmonics", [((3, -80), (5, -90)), ((3, -90), (5, -80))], ids=["hd3", "hd5"])
def test_sfdr(harmonics):
    figures = run.tone_spectrum(tone(CYCLES, harmonics), CYCLES)
    expected = sorted(harmonics, key=lambda harmonic: -harmonic[1])
    print(f"SFDR {figures['sfdr_db']:.6f} dB, spurs "
          + ", ".join(f"{frequency / 1e3:.2f} kHz {level:.3f} dBc" for frequency, level in figures["spurs"][:3]))
    assert figures["sfdr_db"] == pytest.approx(80, abs=1e-6)
    assert figures["amplitude"] == pytest.approx(0.8, rel=1e-9)
    for (frequency, level), (order, expected_level) in zip(figures["spurs"], expected):
        assert frequency == pytest.approx(order * CYCLES * FS / SAMPLES)
        assert level == pytest.approx(expected_level, abs=1e-6)
    assert figures["spurs"][2][1] < -200


def test_aliased_harmonic():
    cycles = 1001
    figures = run.tone_spectrum(tone(cycles, [(3, -70)]), cycles)
    folded = (SAMPLES - 3 * cycles) * FS / SAMPLES
    print(f"third harmonic of bin {cycles} found at {figures['spurs'][0][0] / 1e3:.2f} kHz, "
          f"folded {folded / 1e3:.2f} kHz")
    assert figures["spurs"][0][0] == pytest.approx(folded)
    assert figures["sfdr_db"] == pytest.approx(70, abs=1e-6)


def test_non_coherent_record():
    values = tone(40.5)
    for cycles in (40, 41):
        with pytest.raises(ValueError, match="not coherent") as failure:
            run.tone_spectrum(values, cycles)
        print(f"40.5 periods read as {cycles}: {failure.value}")
    with pytest.raises(ValueError):
        run.tone_amplitude(values, 40.5)
    with pytest.raises(ValueError):
        run.coherent_cycles(40.5 * FS / SAMPLES, SAMPLES)
    assert run.coherent_cycles(CYCLES * FS / SAMPLES, SAMPLES) == CYCLES


# Output file
GOOD = ("# cycle rst t_sample vin t_valid vout vout_ph2 trim\n"
        "0 0 5e-08 0.1 0 0 0 32\n"
        "1 0 1.5e-07 0.1 1e-07 0.026 0.026 32\n"
        "# end 2\n")

GARBLED = {
    "unparsable number": GOOD.replace("0.026 0.026", "0.026 0.0x6"),
    "short row": GOOD.replace("0.026 0.026 32", "0.026 32"),
    "not finite": GOOD.replace("0.026 0.026", "nan 0.026"),
    "cut off": GOOD.replace("# end 2\n", ""),
    "count mismatch": GOOD.replace("# end 2", "# end 3"),
    "header": GOOD.replace("vout_ph2 ", ""),
    "cycles out of order": GOOD.replace("1 0 1.5e-07", "2 0 1.5e-07"),
    "empty": "",
}


def test_good_output(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(GOOD)
    record = run.read_record(path, rows=2)
    assert list(record["vout"]) == [0, 0.026]
    assert list(record["trim"]) == [32, 32]


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_output(tmp_path, case):
    path = tmp_path / "out.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(ModelError) as failure:
        run.read_record(path)
    print(f"{case}: {failure.value}")


def test_missing_output(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        run.read_record(tmp_path / "out.txt")
    path = tmp_path / "out.txt"
    path.write_text(GOOD)
    with pytest.raises(ModelError, match="expected 5"):
        run.read_record(path, rows=5)


def test_failed_run(binary, tmp_path):
    with pytest.raises(ModelError, match="FATAL") as failure:
        run.simulate(binary, tmp_path / "absent.txt", tmp_path)
    print(f"missing parameter file: {failure.value}")


# Figures
def test_response_ideal(binary, tmp_path):
    figures = run.response(binary, ideal_params(tmp_path / "params.txt"), tmp_path)
    z = np.exp(1j * math.pi / 10)
    expected = 20 * math.log10(abs((4 / 15) * z ** -0.5 / (1 - 11 / 15 / z)))
    print(f"DC gain {figures['dc_gain_db']:+.6f} dB, 500 kHz {figures['gain_500k_db']:+.5f} dB, "
          f"expected {expected:+.5f} dB")
    assert abs(figures["dc_gain_db"]) < 1e-4
    assert figures["gain_500k_db"] == pytest.approx(-3.03, abs=0.01)
    assert figures["gain_500k_db"] == pytest.approx(expected, abs=1e-6)


def test_spectrum_typical(binary, tmp_path):
    figures = run.spectrum(binary, TYPICAL, tmp_path)
    print(f"typical: SFDR {figures['sfdr_db']:.2f} dB, fundamental {figures['amplitude']:.4f} V at "
          f"{figures['frequency'] / 1e3:.2f} kHz, largest spur at {figures['spurs'][0][0] / 1e3:.2f} kHz")
    assert figures["frequency"] == pytest.approx(41 / 4096 * FS)
    assert figures["spurs"][0][0] == pytest.approx(3 * figures["frequency"])
    assert 60 < figures["sfdr_db"] < 100
    assert figures["amplitude"] == pytest.approx(0.8, rel=0.03)


# Trim readings
def test_trim_readings(binary, tmp_path):
    codes = list(range(24, 34))
    started = time.monotonic()
    signs = run.rst_signs(binary, TYPICAL, tmp_path, codes)
    sign_time = time.monotonic() - started
    started = time.monotonic()
    values = run.offsets(binary, TYPICAL, tmp_path, codes)
    offset_time = time.monotonic() - started
    print(f"{len(codes)} codes: rst signs in {sign_time * 1e3:.0f} ms, offsets in {offset_time * 1e3:.0f} ms")

    # typical file: vos 1 mV, trim steps of 0.3 mV, noise gain (C1 + C3) / C3 = 2
    for code, sign, value in zip(codes, signs, values):
        expected = 2 * (1e-3 + 0.3e-3 * (code - 31.5))
        print(f"code {code}: rst sign {sign:+d}, offset {value * 1e3:+.4f} mV, about {expected * 1e3:+.4f} mV")
        assert sign == (1 if code >= 29 else -1)
        assert value == pytest.approx(expected, rel=0.01)

    assert run.rst_sign(binary, TYPICAL, tmp_path, 29) == 1
    assert run.offset(binary, TYPICAL, tmp_path, 28) == pytest.approx(values[codes.index(28)], abs=1e-12)
    with pytest.raises(ModelError):
        run.rst_signs(binary, TYPICAL, tmp_path, [64])
