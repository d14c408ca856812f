"""Model runs"""

import math
import subprocess
from pathlib import Path

import numpy as np

SOURCE = Path(__file__).resolve().parent / "ullsift.sv"
TOP = "ullsift_model_tb"
SAMPLE_RATE = 10e6
COLUMNS = ("cycle", "rst", "t_sample", "vin", "t_valid", "vout", "vout_ph2", "trim")
INTEGER_COLUMNS = ("cycle", "rst", "trim")
DEFAULT_CYCLES = 200
TIMEOUT = 600

# Response bench figures, as in measure/response.py
DC_LEVEL = 0.2
DC_CYCLES = 400
SETTLED = 1e-9
TONE_FREQUENCY = 500e3
TONE_PEAK = 0.2
TONE_PERIODS = 10

# Start-up cycles dropped before a tone is read, 1e-27 of a step at the pole of 11/15
START_UP = 200

# Bins beside a coherent tone hold only rounding, far below this
LEAKAGE_LIMIT_DBC = -150.0
SPUR_COUNT = 10

# Trim readings
RESET_CYCLES = 2
RELEASED_CYCLES = 150
DC_GAIN = 1.0


class ModelError(Exception):
    pass


def icarus(command, error, what, timeout=TIMEOUT):
    """Run iverilog or vvp, with a missing tool or a time-out raised as `error`."""
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise error(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise error(f"{command[0]} ran longer than {timeout} s on {what}") from None


def failure(result):
    """The lines that show why a vvp run failed, or None when it ran clean."""
    lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    failed = [number for number, line in enumerate(lines) if line.startswith(("FATAL", "ERROR"))]
    if result.returncode == 0 and not failed:
        return None
    return " | ".join(lines[failed[0]:failed[0] + 3] if failed else lines[-4:])


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "ullsift_model.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(binary), str(SOURCE)]
    result = icarus(command, ModelError, SOURCE.name)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"iverilog failed on {SOURCE.name}:\n{result.stdout}{result.stderr}")
    return binary


def plusarg(name, value):
    if isinstance(value, float):
        value = format(value, ".17g")
    return f"+{name}={value}"


def read_record(path, rows=None):
    """Rows of the testbench's output file as arrays by column name.

    The file must end with the testbench's '# end N' line, so a cut-off file fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["#", *COLUMNS]:
        raise ModelError(f"{path}: first line is not '# {' '.join(COLUMNS)}'")

    values = []
    end = None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if end is not None:
            raise ModelError(f"{path} line {number}: text after the end line")
        if fields[0] == "#":
            if len(fields) != 3 or fields[1] != "end" or not fields[2].isdigit():
                raise ModelError(f"{path} line {number}: unexpected comment {line.strip()!r}")
            end = int(fields[2])
            continue
        if len(fields) != len(COLUMNS):
            raise ModelError(f"{path} line {number}: {len(fields)} columns, expected {len(COLUMNS)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path} line {number}: unparsable {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ModelError(f"{path} line {number}: not a finite number in {line.strip()!r}")
        values.append(row)

    if end is None:
        raise ModelError(f"{path} has no end line, the run stopped early")
    if end != len(values):
        raise ModelError(f"{path} holds {len(values)} rows, its end line says {end}")
    if rows is not None and len(values) != rows:
        raise ModelError(f"{path} holds {len(values)} rows, expected {rows}")
    if not values:
        raise ModelError(f"{path} holds no rows")

    data = np.array(values).T
    record = {name: column for name, column in zip(COLUMNS, data)}
    for name in INTEGER_COLUMNS:
        record[name] = record[name].astype(int)
    if np.any(record["cycle"] != np.arange(len(values))):
        raise ModelError(f"{path}: cycle numbers are out of order")
    return record


def simulate(binary, params_path, folder, rows=None, **plusargs):
    """Run the testbench once and return its rows, see read_record()."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "ullsift_model.txt"
    out.unlink(missing_ok=True)
    if rows is None and "codes" not in plusargs:
        rows = int(plusargs.get("cycles", DEFAULT_CYCLES))
    command = ["vvp", "-n", str(binary), plusarg("params", params_path), plusarg("out", out)]
    command += [plusarg(name, value) for name, value in plusargs.items()]
    result = icarus(command, ModelError, binary.name)
    shown = failure(result)
    if shown:
        raise ModelError(f"vvp exited with code {result.returncode}: {shown}")
    return read_record(out, rows)


# Numeric helpers
def coherent_cycles(frequency, samples, rate=SAMPLE_RATE):
    """Whole number of tone periods in `samples` samples, or ValueError."""
    cycles = frequency * samples / rate
    whole = round(cycles)
    if abs(cycles - whole) > 1e-9 * max(1.0, cycles) or not 0 < whole < samples / 2:
        raise ValueError(f"{frequency:g} Hz makes {cycles:.6f} periods in {samples} samples, "
                         "not a whole number below half the samples")
    return whole


def bin_amplitudes(values):
    """Peak amplitude of each DFT bin from 0 to half the sample count."""
    values = np.asarray(values, dtype=float)
    amplitudes = 2 * np.abs(np.fft.rfft(values)) / len(values)
    amplitudes[0] /= 2
    if len(values) % 2 == 0:
        amplitudes[-1] /= 2
    return amplitudes


def tone_amplitude(values, cycles):
    """Peak amplitude of a tone that makes exactly `cycles` periods in the record."""
    if cycles != int(cycles) or not 0 < cycles < len(values) / 2:
        raise ValueError(f"{cycles} periods in {len(values)} samples is not a whole-period tone")
    return float(bin_amplitudes(values)[int(cycles)])


def db(ratio):
    return 20 * math.log10(max(ratio, 1e-300))


def tone_spectrum(values, cycles, rate=SAMPLE_RATE, count=SPUR_COUNT):
    """SFDR and the largest spurs of a coherent tone record.

    Every bin but DC and the tone's counts as a spur. A record whose tone leaks into
    the bins beside it is not coherent and is refused."""
    amplitudes = bin_amplitudes(values)
    fundamental = tone_amplitude(values, cycles)
    if not fundamental > 0:
        raise ValueError("the record holds no tone")
    beside = [amplitudes[cycles + step] for step in (-1, 1) if 0 < cycles + step < len(amplitudes)]
    leakage = db(max(beside) / fundamental)
    if leakage > LEAKAGE_LIMIT_DBC:
        raise ValueError(f"the tone leaks {leakage:.1f} dBc into the next bin, "
                         "so the record is not coherent or has not settled")

    bins = [index for index in np.argsort(amplitudes)[::-1] if index not in (0, cycles)][:count]
    spurs = [(float(index * rate / len(values)), db(amplitudes[index] / fundamental)) for index in bins]
    return {"sfdr_db": -spurs[0][1], "amplitude": fundamental, "spurs": spurs}


def final_value(values, name, count=20):
    tail = values[-count:]
    if np.ptp(tail) > SETTLED:
        raise ModelError(f"{name}: output still moves by {np.ptp(tail):.3g} V over its last {len(tail)} cycles")
    return float(values[-1])


# Figures
def response(binary, params_path, folder):
    """DC gain and the gain at 500 kHz relative to it, in dB."""
    plus = simulate(binary, params_path, folder, stim="dc", level=DC_LEVEL, cycles=DC_CYCLES)
    minus = simulate(binary, params_path, folder, stim="dc", level=-DC_LEVEL, cycles=DC_CYCLES)
    gain = (final_value(plus["vout"], "+0.2 V") - final_value(minus["vout"], "-0.2 V")) / (2 * DC_LEVEL)
    if not gain > 0:
        raise ModelError(f"DC gain is {gain:.4g}, the model inverts or does not pass DC")

    samples = round(TONE_PERIODS * SAMPLE_RATE / TONE_FREQUENCY)
    tone = simulate(binary, params_path, folder, stim="sine", amp=TONE_PEAK, freq=TONE_FREQUENCY,
                    cycles=START_UP + samples)
    amplitude = tone_amplitude(tone["vout"][START_UP:], TONE_PERIODS)
    if not amplitude > 0:
        raise ModelError("no 500 kHz tone at the output")
    return {
        "dc_gain_db": 20 * math.log10(gain),
        "gain_500k_db": 20 * math.log10(amplitude / (TONE_PEAK * gain)),
    }


def spectrum(binary, params_path, folder, peak=0.8, cycles=41, samples=4096):
    """SFDR of a coherent tone of `cycles` periods in `samples` held samples."""
    frequency = cycles * SAMPLE_RATE / samples
    coherent_cycles(frequency, samples)
    record = simulate(binary, params_path, folder, stim="sine", amp=peak, freq=frequency,
                      cycles=START_UP + samples)
    try:
        figures = tone_spectrum(record["vout"][START_UP:], cycles)
    except ValueError as error:
        raise ModelError(str(error)) from None
    return dict(figures, frequency=frequency)


# Trim readings
def code_run(binary, params_path, folder, codes, released, **plusargs):
    """Last held output of each code, after rst and then `released` cycles of zero input."""
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code <= 63 for code in codes):
        raise ModelError(f"trim codes {codes} are not all from 0 to 63")
    folder = Path(folder)
    code_file = folder / "ullsift_codes.txt"
    code_file.write_text("".join(f"{code}\n" for code in codes))
    cycles = RESET_CYCLES + released
    record = simulate(binary, params_path, folder, rows=cycles * len(codes), codes=code_file,
                      stim="dc", level=0.0, cycles=cycles, rst_cycles=RESET_CYCLES, **plusargs)
    last = np.arange(1, len(codes) + 1) * cycles - 1
    if list(record["trim"][last]) != codes:
        raise ModelError(f"the run read codes {list(record['trim'][last])}, expected {codes}")
    if released:
        for code, end in zip(codes, last):
            final_value(record["vout"][end - released + 1:end + 1], f"code {code}")
    return record["vout"][last]


def rst_outputs(binary, params_path, folder, codes, **plusargs):
    return code_run(binary, params_path, folder, codes, 0, **plusargs)


def rst_signs(binary, params_path, folder, codes, **plusargs):
    return [int(np.sign(value)) for value in rst_outputs(binary, params_path, folder, codes, **plusargs)]


def rst_sign(binary, params_path, folder, code, **plusargs):
    """Sign of the open-loop output in rst at one trim code."""
    return rst_signs(binary, params_path, folder, [code], **plusargs)[0]


def offsets(binary, params_path, folder, codes, **plusargs):
    values = code_run(binary, params_path, folder, codes, RELEASED_CYCLES, **plusargs)
    return [float(value) / DC_GAIN for value in values]


def offset(binary, params_path, folder, code, **plusargs):
    """Filter output with zero input after rst, referred to the input, in volts."""
    return offsets(binary, params_path, folder, [code], **plusargs)[0]
