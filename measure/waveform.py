"""Waveform records"""

import os
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 100e-9

# Held-sample pole of the filter, C2 / (C2 + C3)
FILTER_POLE = 11 / 15

# Held outputs are read this long before each rising clk crossing at vdd/2, so the
# 1 ns clock edge has not yet started to move the switches.
HOLD_LEAD = 2e-9


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


# A record is written by ngspice's wrdata with one time column and a header line:
#   set wr_singlescale
#   set wr_vecnames
# Each column after time must contain its key from `keys` in its header name, which
# catches a deck that writes the vectors in another order. Write a difference without
# spaces, as v(outp)-v(outn), so that its header name stays one word.
def read_record(path, keys):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")

    width = 1 + len(keys)
    header = lines[0].split()
    names_match = len(header) == width and header[0].lower() == "time" and all(
        key in name.lower() for key, name in zip(keys, header[1:]))
    if not names_match:
        expected = " ".join(["time"] + [f"*{key}*" for key in keys])
        raise MeasureError(f"{path}: header {' '.join(header)!r} is not {expected!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path} line {number}: {len(fields)} columns, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: unparsable {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path} line {number}: not a finite number in {line.strip()!r}")
        rows.append(row)

    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} data lines")
    data = np.array(rows).T
    if np.any(np.diff(data[0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data


def require_span(time, end, path):
    # Allow for the last time point landing a little short of tstop.
    if time[-1] < end - 1e-12:
        raise MeasureError(f"{path}: short record, ends at {time[-1] * 1e6:.4f} us, needs {end * 1e6:.4f} us")


def crossings(time, values, level, rising):
    before, after = values[:-1], values[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, clk):
    """Rising and falling clk crossings at half the clock's swing (vdd/2 for a 0 to vdd clock)."""
    low, high = float(np.min(clk)), float(np.max(clk))
    if high - low < 0.5:
        raise MeasureError(f"clk swings only {high - low:.3f} V")
    level = 0.5 * (low + high)
    rising = crossings(time, clk, level, rising=True)
    falling = crossings(time, clk, level, rising=False)
    if len(rising) < 3:
        raise MeasureError(f"clk has {len(rising)} rising edges")
    period = float(np.median(np.diff(rising)))
    if abs(period / CLOCK_PERIOD - 1) > 1e-3:
        raise MeasureError(f"clk period is {period * 1e9:.3f} ns, expected {CLOCK_PERIOD * 1e9:.0f} ns")
    return rising, falling, level


def held_samples(time, values, rising):
    """Output held in phase 1, read just before each rising clk crossing."""
    at = rising - HOLD_LEAD
    at = at[at >= time[0]]
    return at, np.interp(at, time, values)


def held_record(path, keys, end):
    """Held-sample times and the held values of each column of `keys` but clk, by key.

    `keys` must hold "clk"; the record must reach `end`."""
    if "clk" not in keys:
        raise MeasureError(f"{path}: no clk column among {keys}")
    time, *columns = read_record(path, keys)
    require_span(time, end, path)
    rising, _, _ = clock_edges(time, columns[keys.index("clk")])
    held = {}
    times = None
    for key, values in zip(keys, columns):
        if key != "clk":
            times, held[key] = held_samples(time, values, rising)
    return times, held


def tone_window(times, values, start, frequency, periods):
    """Held samples covering exactly `periods` periods of the tone from `start` on."""
    count = int(round(periods / (frequency * CLOCK_PERIOD)))
    index = np.nonzero(times >= start)[0]
    if len(index) < count:
        raise MeasureError(f"{len(index)} held samples after {start * 1e6:.3f} us, need {count}")
    chosen = index[:count]
    return times[chosen], values[chosen]


def tone_amplitude(times, values, frequency):
    """Peak amplitude at one frequency from a single-bin DFT."""
    phasor = np.exp(-2j * np.pi * frequency * times)
    return 2 * abs(np.sum((values - np.mean(values)) * phasor)) / len(values)


def level_and_error(steps, values, pole):
    basis = np.column_stack([np.ones_like(steps), pole ** steps])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(coefficients[0]), float(np.sum((basis @ coefficients - values) ** 2))


def final_level(times, values):
    """Level that held samples settle to, with a first-order decay fitted out.

    The decay's pole is found by a coarse and then a fine scan, so a filter whose pole is
    off still reads right."""
    if len(values) < 4:
        raise MeasureError(f"{len(values)} held samples to fit a level, need at least 4")
    steps = np.rint((times - times[0]) / CLOCK_PERIOD)
    return level_and_error(steps, values, scan_pole(lambda pole: level_and_error(steps, values, pole)[1]))[0]


def scan_pole(error):
    """Decay pole with the least fit error, by a coarse and then a fine scan."""
    coarse = min(np.arange(0.30, 0.951, 0.002), key=error)
    return min(np.arange(coarse - 0.002, coarse + 0.002, 1e-5), key=error)


def tone_amplitude_after_decay(times, values, frequency, pole=FILTER_POLE):
    """Peak amplitude at one frequency, with a constant and the filter's own decay fitted out."""
    steps = np.rint((times - times[0]) / CLOCK_PERIOD)
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.ones_like(times), pole ** steps, np.cos(omega * times), np.sin(omega * times)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))
