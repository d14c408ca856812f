"""Model characteriser"""

import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, crossings, read_record
from trim.deck import TRANSIENT_OP, deck_head, design_files, printed_values, run_ngspice, subcircuits
from trim.deck import environment as signoff_environment
from trim.search import BITS, TOP_CODE, TrimError

CURVE_ORDER = 9
NAMES = (["c1", "c2", "c3", "cp", "vos"] + [f"curve{power}" for power in range(1, CURVE_ORDER + 1)]
         + ["swing", "crossover", "margin", "sr", "t2"] + [f"trim{code}" for code in range(TOP_CODE + 1)]
         + ["trim_tc", "temp"])

UNIT = "sky130_fd_pr__cap_mim_m3_1"
ARRAYS = {
    "c1": (("c1rp", "c1lp"), ("c1rn", "c1ln")),
    "c2": (("sump", "outp"), ("sumn", "outn")),
    "c3": (("c3lp", "c3rp"), ("c3ln", "c3rn")),
}
FEEDBACK = "benches/feedback.inc"
CORE = "xcore yn yp outp outn vcm ph1 ph1b ph2 ph2b rst rstb t0 t1 t2 t3 t4 t5 iota icmfb idac vdd 0 core"

MID_CODES = (31, 32)
LOOP_CODE = 32
DRIFT_TEMPS = (-40.0, 125.0)
PROBE = 1e-3

# OTA curve
# The fit ends where the incremental gain has fallen to a tenth of its peak. A wider
# span leaves the 9th-order polynomial too stiff for the steepening ends: at a
# twentieth the worst residual triples and the fitted gain at zero output falls 5%
# below the measured peak (tt).
GAIN_FRACTION = 1 / 10
# Both ends of the sweep must be this far into saturation.
SATURATED_FRACTION = 1 / 100
MIN_SWING = 1.0
COARSE_STEPS = (0.25e-3, 0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 32e-3)
FINE_POINTS = 60
FINE_MARGIN = 0.02
RESIDUAL_FLOOR = 2e-6
RESIDUAL_SHARE = 0.01

# Loop
AC_SWEEP = "ac dec 40 10k 2g"
BETA_FREQUENCY = 1e6
START_PHASE_LIMIT = 30.0
CP_TOLERANCE = 0.05

# Slew transient
SLEW_EDGES = (10e-9, 90e-9, 170e-9)
SLEW_EDGE = 1e-9
SLEW_STOP = 250e-9
SLEW_TARGET = 1.6
SLEW_MIN = 1.2
SLEW_WINDOW = 1e-9
SLEW_GRID = 0.05e-9
# The injected edge couples through C2 and C3 straight onto the outputs and the loop
# takes a few ns to recover, so slopes are read only between 20% and 80% of each
# transition.
SLEW_BAND = (0.2, 0.8)

# Clock generator transient
CLOCK_LOAD = f"{UNIT} w=11.2 l=11.2"
CLOCK_OUTPUTS = ("ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb")
CLOCK_STOP = 360e-9
# third period after start-up, clk rising at 300.5 ns
CLOCK_PERIOD_START = 295e-9


class CharacteriseError(TrimError):
    pass


# Unit capacitor arrays
@dataclass
class Arrays:
    counts: dict
    width: str
    length: str
    plates: dict


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def subcircuit_body(text, name):
    body = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
        elif words[0] == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise CharacteriseError(f"no complete subcircuit {name} in the netlist")


def unit_arrays(text, cell="network"):
    """Unit counts a side of C1, C2 and C3 in the cell, with the unit's w and l."""
    units = {name: [[], []] for name in ARRAYS}
    sizes = {}
    for line in subcircuit_body(text, cell):
        words = line.split()
        lowered = [word.lower() for word in words]
        if not lowered[0].startswith("x") or UNIT not in lowered:
            continue
        position = lowered.index(UNIT)
        nets = tuple(lowered[1:position])
        found = [(name, side) for name, sides in ARRAYS.items() for side, plates in enumerate(sides)
                 if len(nets) == 2 and set(nets) == set(plates)]
        if not found:
            continue
        parameters = {}
        for word in lowered[position + 1:]:
            key, equals, value = word.partition("=")
            if not equals or not value:
                raise CharacteriseError(f"unparsable parameter {word!r} on {words[0]}")
            parameters[key] = value
        if set(parameters) != {"w", "l"}:
            raise CharacteriseError(f"{words[0]} has parameters {sorted(parameters)}, expected w and l only")
        try:
            size = (float(parameters["w"]), float(parameters["l"]))
        except ValueError:
            raise CharacteriseError(f"unreadable size w={parameters['w']} l={parameters['l']} on {words[0]}") from None
        (name, side), = found
        units[name][side].append((words[0], nets))
        sizes.setdefault(size, (parameters["w"], parameters["l"]))

    counts, plates = {}, {}
    for name, (positive, negative) in units.items():
        if not positive:
            raise CharacteriseError(f"no {name} units between {' and '.join(ARRAYS[name][0])}")
        if len(positive) != len(negative):
            raise CharacteriseError(f"{name} has {len(positive)} units on the p side and {len(negative)} on the n side")
        for side, members in enumerate((positive, negative)):
            orders = {nets for _, nets in members}
            if len(orders) != 1:
                raise CharacteriseError(f"{name} units on side {'pn'[side]} are not all placed the same way round")
        counts[name] = len(positive)
        plates[name] = (positive[0][1], negative[0][1])

    if len(sizes) != 1:
        raise CharacteriseError(f"array units differ in size: {sorted(sizes.values())}")
    (size, (width, length)), = sizes.items()
    if not min(size) > 0:
        raise CharacteriseError(f"unit size w={width} l={length} is not positive")
    return Arrays(counts, width, length, plates)


def array_lines(arrays):
    lines = ["* C1, C2 and C3 as unit instances"]
    for name in ARRAYS:
        for side, nets in zip("pn", arrays.plates[name]):
            for unit in range(1, arrays.counts[name] + 1):
                lines.append(f"x{name}{side}{unit} {' '.join(nets)} {UNIT} w={arrays.width} l={arrays.length}")
    return lines


# ngspice keeps the first definition of a subcircuit, so the arrays are read where the
# simulated network comes from: the extracted leaf in the netlist once it is drawn.
def network_netlist(paths, cell="network"):
    for path in paths:
        if cell in subcircuits(Path(path).read_text()):
            return Path(path)
    raise CharacteriseError(f"no netlist of the simulation defines {cell}")


# ngspice output
def converged(text):
    if TRANSIENT_OP in text:
        raise CharacteriseError("an operating point did not converge and fell back to a transient op")
    return text


def read_values(text, names):
    return printed_values(text, names, CharacteriseError)


def read_sweep(path, scale, keys):
    """Columns of a wrdata record whose first column is `scale`, by key."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != [scale, *keys]:
        raise CharacteriseError(f"{path}: header is not {' '.join([scale, *keys])!r}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(keys) + 1:
            raise CharacteriseError(f"{path} line {number}: ragged, {len(fields)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacteriseError(f"{path} line {number}: unparsable {' '.join(fields)!r}") from None
    if len(rows) < 2:
        raise CharacteriseError(f"{path}: short record of {len(rows)} lines")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: not a finite number in the record")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CharacteriseError(f"{path}: {scale} does not rise")
    return {name: data[:, column] for column, name in enumerate([scale, *keys])}


def finite(name, value):
    if not math.isfinite(value):
        raise CharacteriseError(f"{name} is {value}")
    return value


# Numeric helpers
def balance(split0, split1, probe=PROBE):
    """Injection at which the output split is zero, from splits at no injection and at probe."""
    slope = (split1 - split0) / probe
    if not slope > 0:
        raise CharacteriseError(f"the output split falls with the injection (slope {slope:.4g})")
    return -split0 / slope


def balance_near(injection, split, slope):
    """Injection at which the split is zero, from one split near it and the split's slope."""
    if not slope > 0:
        raise CharacteriseError(f"the output split falls with the injection (slope {slope:.4g})")
    return injection - split / slope


def zero_crossing(x, y):
    """x at which y crosses zero, by linear interpolation; y must cross exactly once."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    signs = np.sign(y)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    zeros = np.nonzero(signs == 0)[0]
    if len(changes) + len(zeros) != 1:
        raise CharacteriseError(f"the curve crosses zero {len(changes) + len(zeros)} times")
    if len(zeros):
        return float(x[zeros[0]])
    index = changes[0]
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def incremental_gain(vx, vout):
    """Midpoint outputs and gains -dvout/dvx of an inverting curve sampled at rising vx."""
    vx, vout = np.asarray(vx, float), np.asarray(vout, float)
    if np.any(np.diff(vx) <= 0):
        raise CharacteriseError("curve inputs do not rise")
    gain = -np.diff(vout) / np.diff(vx)
    if np.any(gain <= 0):
        raise CharacteriseError("the output does not fall monotonically as the summing-node input rises")
    return 0.5 * (vout[:-1] + vout[1:]), gain


def gain_limit(vx, vout, fraction):
    """Smaller of the two output magnitudes at which the gain falls to `fraction` of its peak."""
    middle, gain = incremental_gain(vx, vout)
    peak = int(np.argmax(gain))
    threshold = fraction * gain[peak]
    limits = []
    for step in (1, -1):
        index = peak
        while 0 <= index + step < len(gain) and gain[index + step] >= threshold:
            index += step
        outer = index + step
        if not 0 <= outer < len(gain):
            raise CharacteriseError(f"the gain stays above {fraction:.3g} of its peak to the end of the sweep")
        share = (gain[index] - threshold) / (gain[index] - gain[outer])
        limits.append(abs(middle[index] + share * (middle[outer] - middle[index])))
    return min(limits), float(gain[peak])


def fit_curve(vout, verr, swing, order=CURVE_ORDER):
    """Coefficients of verr = sum c_k vout^k, k = 1..order, over |vout| <= swing, and the worst residual."""
    vout, verr = np.asarray(vout, float), np.asarray(verr, float)
    inside = np.abs(vout) <= swing
    if inside.sum() < 2 * order:
        raise CharacteriseError(f"{inside.sum()} points inside the swing, need {2 * order}")
    scaled = vout[inside] / swing
    basis = np.column_stack([scaled ** power for power in range(1, order + 1)])
    solution, *_ = np.linalg.lstsq(basis, verr[inside], rcond=None)
    residual = float(np.max(np.abs(basis @ solution - verr[inside])))
    coefficients = [float(value / swing ** power) for power, value in enumerate(solution, start=1)]
    return coefficients, residual, float(np.ptp(verr[inside]))


def rising_everywhere(coefficients, swing, points=2001):
    grid = np.linspace(-swing, swing, points)
    slope = sum(power * value * grid ** (power - 1) for power, value in enumerate(coefficients, start=1))
    return bool(np.all(slope > 0))


def value_at(frequency, values, target):
    """Complex values interpolated at target, in magnitude and phase against log frequency."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= target <= frequency[-1]:
        raise CharacteriseError(f"{target:.4g} Hz is outside the sweep")
    axis = np.log10(frequency)
    magnitude = np.interp(math.log10(target), axis, np.log(np.abs(values)))
    phase = np.interp(math.log10(target), axis, np.unwrap(np.angle(values)))
    return complex(math.exp(magnitude) * np.exp(1j * phase))


def crossover(frequency, loop):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain T(f)."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if phase[0] > START_PHASE_LIMIT:
        raise CharacteriseError(f"loop phase starts at {phase[0]:.1f} deg, not a negative-feedback loop")
    level = 20 * np.log10(np.abs(loop))
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if not len(falls):
        raise CharacteriseError("the loop gain has no crossover")
    index = falls[0]
    axis = np.log10(frequency)
    share = level[index] / (level[index] - level[index + 1])
    at = axis[index] + share * (axis[index + 1] - axis[index])
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    wrapped = crossing_phase - 360 * math.floor((crossing_phase + 180) / 360)
    return float(10 ** at), float(180 - abs(wrapped))


def slew_rate(times, values, start, stop, band=SLEW_BAND, window=SLEW_WINDOW, grid=SLEW_GRID):
    """Largest |slope| over windows of `window` inside start to stop whose ends lie inside
    `band` of the transition from the value at start to the value at stop."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if start < times[0] or stop > times[-1] or stop - start < 2 * window:
        raise CharacteriseError(f"slope span {start * 1e9:.1f} to {stop * 1e9:.1f} ns is outside the record")
    uniform = np.arange(start, stop + grid / 2, grid)
    samples = np.interp(uniform, times, values)
    if samples[-1] == samples[0]:
        raise CharacteriseError("the output does not move")
    share = (samples - samples[0]) / (samples[-1] - samples[0])
    offset = int(round(window / grid))
    inside = (share[:-offset] >= band[0]) & (share[offset:] <= band[1])
    inside &= (share[offset:] >= band[0]) & (share[:-offset] <= band[1])
    if not inside.any():
        raise CharacteriseError(f"no {window * 1e9:g} ns window lies inside the transition's {band} band")
    slopes = (samples[offset:] - samples[:-offset]) / (offset * grid)
    return float(np.max(np.abs(slopes[inside])))


def first_crossing(times, values, level, rising, after):
    found = crossings(np.asarray(times, float), np.asarray(values, float), level, rising)
    found = found[found > after]
    if not len(found):
        raise CharacteriseError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after "
                                f"{after * 1e9:.1f} ns")
    return float(found[0])


def trim_table(offsets):
    """vos and the corrections trimK from the input offsets at every code."""
    if sorted(offsets) != list(range(TOP_CODE + 1)):
        raise CharacteriseError("offsets are missing for some codes")
    vos = sum(offsets[code] for code in MID_CODES) / len(MID_CODES)
    trims = [offsets[code] - vos for code in range(TOP_CODE + 1)]
    if not trims[TOP_CODE] > trims[0]:
        raise CharacteriseError("raising the trim code lowers the output")
    return vos, trims


def temperature_coefficient(span, cold, hot, temps=DRIFT_TEMPS):
    if not (span > 0 and cold > 0 and hot > 0):
        raise CharacteriseError(f"trim spans {span:.4g}, {cold:.4g} and {hot:.4g} V are not all positive")
    return (hot - cold) / (temps[1] - temps[0]) / span


def write_parameters(params, path, corner=None):
    if sorted(params) != sorted(NAMES):
        extra = sorted(set(params) - set(NAMES))
        missing = sorted(set(NAMES) - set(params))
        raise CharacteriseError(f"parameters: missing {missing}, unknown {extra}")
    corner = corner or os.environ.get("SIGNOFF_CORNER", "unnamed")
    lines = ["# Ullsift model parameters, generated by model/characterise.py",
             f"# corner {corner}, {params['temp']:g} C"]
    for name in NAMES:
        value = params[name]
        if name in ARRAYS:
            if not (isinstance(value, int) and value > 0):
                raise CharacteriseError(f"{name} = {value!r} is not a positive count")
            lines.append(f"{name} {value}")
        else:
            lines.append(f"{name} {finite(name, float(value))!r}")
    Path(path).write_text("\n".join(lines) + "\n")


# Decks
def static_levels(vdd, ph1=False, ph2=False, rst=False, tie=False):
    high = f"{vdd:.6g}"
    lines = []
    for name, level in (("ph1", ph1), ("ph2", ph2), ("rst", rst), ("tie", tie)):
        lines.append(f"alter v{name} dc={high if level else 0}")
        lines.append(f"alter v{name}b dc={0 if level else high}")
    return lines


def code_levels(code, vdd):
    return [f"alter vt{bit} dc={f'{vdd:.6g}' if code >> bit & 1 else 0}" for bit in range(BITS)]


# Printed values go to their own file, because ngspice's notes on stderr can land
# inside a line of its buffered standard output.
def operating_point(name, expressions, values):
    lines = ["op"]
    for suffix, expression in expressions:
        lines += [f"let {name}{suffix} = {expression}", f"print {name}{suffix} >> {values}"]
    return lines


class Characteriser:
    def __init__(self, root, header, netlist, folder, vdd, temp, report):
        self.root = Path(root).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.report = report
        self.files = design_files(self.root, self.netlist)
        self.arrays_file = self.folder / "arrays.inc"
        self.runs = 0

    def run(self, stem, text, temp=None):
        self.runs += 1
        return run_ngspice(self.folder, f"{self.runs:02d}_{stem}", text, self.temp if temp is None else temp,
                           self.report)

    def network_deck(self, title, control):
        lines = deck_head(title, self.header, self.netlist, self.files)
        lines += [f".include {self.root / FEEDBACK}", f".include {self.arrays_file}", CORE]
        # Some operating points of the extracted core need more than the default 100
        # Newton iterations a gmin step. Plain Newton never converges on the bias
        # block's replica subtraction, so noopiter goes straight to gmin stepping.
        lines += [".control", "set numdgt=12", "option itl1=300", "option noopiter", *control, ".endc", ".end", ""]
        return "\n".join(lines)

    # Capacitor arrays
    def arrays(self):
        path = network_netlist([self.netlist, *self.files])
        arrays = unit_arrays(path.read_text())
        self.arrays_file.write_text("\n".join(array_lines(arrays)) + "\n")
        counts = ", ".join(f"{name} {count}" for name, count in arrays.counts.items())
        self.report(f"arrays from {path.name}: {counts} units a side, w={arrays.width} l={arrays.length}")
        return arrays.counts

    def points(self, stem, title, control, names, temp=None):
        values = self.folder / f"{stem}.values"
        values.unlink(missing_ok=True)
        converged(self.run(stem, self.network_deck(title, control), temp))
        if not values.is_file():
            raise CharacteriseError(f"{values} is missing")
        return read_values(values.read_text(), names)

    # Output split in the rst state on the DC feedback paths
    def splits(self, stem, title, plan, temps):
        control = static_levels(self.vdd, ph1=True, rst=True)
        current = self.temp
        names = []
        for index, (temp, code, injections) in enumerate(plan):
            if temp != current:
                control.append(f"option temp={temp:g}")
                current = temp
            control += code_levels(code, self.vdd)
            names.append([])
            for step, injection in enumerate(injections):
                names[-1].append(f"split{index}_{step}")
                control.append(f"alter vdp dc={injection:.12g}")
                control += operating_point(names[-1][-1], [("", "v(outp) - v(outn)")], f"{stem}.values")
        values = self.points(stem, title, control, [name for entry in names for name in entry], temps)
        return [[values[name] for name in entry] for entry in names]

    # Input offset at every code
    def offsets(self):
        # Balance the end and middle codes from two points each
        ends = [(self.temp, code) for code in (0, *MID_CODES, TOP_CODE)]
        ends += [(temp, code) for temp in DRIFT_TEMPS for code in (0, TOP_CODE)]
        pairs = self.splits("offsets_ends", "input offset at the end and middle codes",
                            [(temp, code, (0.0, PROBE)) for temp, code in ends], (self.temp, *DRIFT_TEMPS))
        offsets, slopes = {}, {}
        for (temp, code), (split0, split1) in zip(ends, pairs):
            # The split is zero when the summing nodes balance, so vx = -vdp there.
            offsets[temp, code] = -balance(split0, split1)
            if temp == self.temp:
                slopes[code] = (split1 - split0) / PROBE

        # Read every other code once, near the balance that a linear DAC would give
        first, last = offsets[self.temp, 0], offsets[self.temp, TOP_CODE]
        rest = [code for code in range(TOP_CODE + 1) if code not in slopes]
        predicted = {code: first + (last - first) * code / TOP_CODE for code in rest}
        singles = self.splits("offsets_codes", "input offset at the other codes",
                              [(self.temp, code, (-predicted[code],)) for code in rest], self.temp)
        known = sorted(slopes)
        for code, (split,) in zip(rest, singles):
            slope = float(np.interp(code, known, [slopes[key] for key in known]))
            offsets[self.temp, code] = -balance_near(-predicted[code], split, slope)
        return offsets

    # OTA static curve
    def curve_points(self, stem, code, injections):
        control = static_levels(self.vdd, ph1=True, rst=True, tie=True) + code_levels(code, self.vdd)
        for index, injection in enumerate(injections):
            control.append(f"alter vdp dc={injection:.12g}")
            control += operating_point(f"point{index}", [("_vx", "v(yn) - v(yp)"), ("_vout", "v(outp) - v(outn)")],
                                       f"{stem}.values")
        names = [(f"point{index}_vx", f"point{index}_vout") for index in range(len(injections))]
        values = self.points(stem, f"OTA static curve, rst state with the summing nodes tied, code {code}", control,
                             [name for pair in names for name in pair])
        return [(values[vx], values[vout]) for vx, vout in names]

    def curve(self, centre):
        # Coarse sweep out to saturation on both sides
        injections = [-centre] + [-centre + sign * step for step in COARSE_STEPS for sign in (1, -1)]
        points = self.curve_points("curve_coarse", LOOP_CODE, injections)
        vx, vout = (np.array(column) for column in zip(*sorted(points)))
        middle, gain = incremental_gain(vx, vout)
        for end in (0, -1):
            if gain[end] > SATURATED_FRACTION * gain.max():
                raise CharacteriseError(f"the coarse sweep ends at {vout[end]:+.3f} V with gain {gain[end]:.3g}, "
                                        f"not saturated")

        # Fine sweep at evenly spaced outputs
        span = vout[0] - vout[-1]
        targets = np.linspace(vout[-1] + FINE_MARGIN * span, vout[0] - FINE_MARGIN * span, FINE_POINTS)
        order = np.argsort(vout)
        placed = np.interp(targets, vout[order], vx[order])
        points += self.curve_points("curve_fine", LOOP_CODE, [-value for value in placed])
        vx, vout = (np.array(column) for column in zip(*sorted(points)))
        if np.any(np.diff(vx) <= 0):
            raise CharacteriseError("two curve points share an input")

        reach = min(vout.max(), -vout.min())
        if reach < MIN_SWING:
            raise CharacteriseError(f"the OTA reaches only {reach:.3f} V, less than {MIN_SWING} V")
        limit, peak = gain_limit(vx, vout, GAIN_FRACTION)
        swing = max(limit, MIN_SWING)
        zero = zero_crossing(vx, vout)
        coefficients, residual, span = fit_curve(vout, zero - vx, swing)
        self.report(f"OTA curve: {len(vx)} points, peak gain {peak:.1f} ({20 * math.log10(peak):.2f} dB), "
                    f"output {vout.min():+.3f} to {vout.max():+.3f} V, "
                    f"gain at {GAIN_FRACTION:.3g} of peak at {limit:.3f} V")
        self.report(f"OTA curve: zero at {zero * 1e6:+.2f} uV, fit over +-{swing:.3f} V, "
                    f"worst residual {residual * 1e6:.3f} uV of a {span * 1e3:.3f} mV span, "
                    f"fitted gain at zero {1 / coefficients[0]:.1f}")
        allowed = max(RESIDUAL_FLOOR, RESIDUAL_SHARE * span)
        if residual > allowed:
            raise CharacteriseError(f"curve fit residual {residual * 1e6:.3f} uV exceeds {allowed * 1e6:.3f} uV")
        if not rising_everywhere(coefficients, swing):
            raise CharacteriseError("the fitted curve does not rise over the whole swing")
        return coefficients, swing, zero

    # Loop gain in phase 2
    def loop(self, trimmed):
        control = static_levels(self.vdd, ph2=True, rst=True) + code_levels(LOOP_CODE, self.vdd)
        control += [
            f"alter vdp dc={trimmed:.12g}",
            # voltage injection
            "alter idp acmag=0",
            "alter idn acmag=0",
            "alter vdp acmag=1",
            "alter vdn acmag=1",
            "alter vdn acphase=180",
            "alter idn acphase=180",
            AC_SWEEP,
            "let vx = v(sump)",
            "let ix = i(vdp)",
            "let gain = (v(outp) - v(outn))/(v(yp) - v(yn))",
            "let vd = (v(sump) - v(sumn))/2",
            "let id = (i(vdp) - i(vdn))/2",
            "set first = $curplot",
            # current injection
            "alter vdp acmag=0",
            "alter vdn acmag=0",
            "alter idp acmag=1",
            "alter idn acmag=1",
            AC_SWEEP,
            "let vx = v(sump)",
            "let ix = i(vdp)",
            "let t = -1/(1-1/(2*({$first}.ix*vx-{$first}.vx*ix)+{$first}.vx+ix))",
            "let vd = (v(sump) - v(sumn))/2",
            "let id = (i(vdp) - i(vdn))/2",
            "let td = -1/(1-1/(2*({$first}.id*vd-{$first}.vd*id)+{$first}.vd+id))",
            "let loop_re = real(t)",
            "let loop_im = imag(t)",
            "let half_re = real(td)",
            "let half_im = imag(td)",
            "let gain_re = real({$first}.gain)",
            "let gain_im = imag({$first}.gain)",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata loop.txt loop_re loop_im half_re half_im gain_re gain_im",
        ]
        text = self.network_deck(f"differential loop gain in phase 2, code {LOOP_CODE}, double injection", control)
        converged(self.run("loop", text))
        keys = ["loop_re", "loop_im", "half_re", "half_im", "gain_re", "gain_im"]
        record = read_sweep(self.folder / "loop.txt", "frequency", keys)
        frequency = record["frequency"]
        loop, half, gain = (record[f"{name}_re"] + 1j * record[f"{name}_im"] for name in ("loop", "half", "gain"))
        fc, margin = crossover(frequency, loop)
        half_fc, half_margin = crossover(frequency, half)

        # Take beta from the differential half of the two runs. The single-ended
        # reading of sump also carries the common mode that the asymmetric operating
        # point couples in, and at ff_cold the common-mode loop's peak near 10 MHz
        # halves its |T/A| at 1 MHz.
        gain_at = value_at(frequency, gain, BETA_FREQUENCY)
        beta = abs(value_at(frequency, half, BETA_FREQUENCY) / gain_at)
        single = abs(value_at(frequency, loop, BETA_FREQUENCY) / gain_at)
        self.report(f"loop: differential half crosses over at {half_fc * 1e-6:.2f} MHz with {half_margin:.2f} deg; "
                    f"beta {beta:.5f}, {single:.5f} from the single-ended reading")
        return fc, margin, finite("beta", beta)

    # Slew rate in phase 2
    def slew(self, trimmed, beta):
        # The injection swings the output between -target/2 and +target/2.
        step = SLEW_TARGET * beta / 4
        levels = [0.0, -step, step, -step]
        positive, negative = [f"0 {trimmed:.12g}"], ["0 0"]
        for edge, before, after in zip(SLEW_EDGES, levels[:-1], levels[1:]):
            positive += [f"{edge:.6g} {trimmed + before:.12g}", f"{edge + SLEW_EDGE:.6g} {trimmed + after:.12g}"]
            negative += [f"{edge:.6g} {-before:.12g}", f"{edge + SLEW_EDGE:.6g} {-after:.12g}"]
        control = static_levels(self.vdd, ph2=True, rst=True) + code_levels(LOOP_CODE, self.vdd)
        control += [
            f"alter @vdp[pwl] = [ {' '.join(positive)} ]",
            f"alter @vdn[pwl] = [ {' '.join(negative)} ]",
            "save v(outp) v(outn)",
            f"tran 0.05n {SLEW_STOP:.6g} 0 0.2n",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata slew.txt v(outp)-v(outn)",
        ]
        text = self.network_deck(f"slew in phase 2, +-{step * 1e3:.1f} mV steps at the loop break", control)
        converged(self.run("slew", text))
        try:
            times, vout = read_record(self.folder / "slew.txt", ["v(outp)-v(outn)"])
        except MeasureError as error:
            raise CharacteriseError(str(error)) from None

        rates = []
        for edge, end in zip(SLEW_EDGES[1:], [*SLEW_EDGES[2:], SLEW_STOP]):
            start = np.interp(edge - SLEW_EDGE, times, vout)
            final = np.interp(end - SLEW_EDGE, times, vout)
            if abs(final - start) < SLEW_MIN:
                raise CharacteriseError(f"the output moves {final - start:+.3f} V after {edge * 1e9:g} ns, "
                                        f"less than {SLEW_MIN} V")
            rates.append(slew_rate(times, vout, edge - SLEW_EDGE, end - SLEW_EDGE))
            self.report(f"slew: {start:+.3f} to {final:+.3f} V at {rates[-1] * 1e-6:.2f} V/us")
        return max(rates)

    # Phase-2 settling time from the clock generator
    def phase2_time(self):
        high = f"{self.vdd:.6g}"
        lines = ["* clock generator alone, phase-2 time", f".include {self.header}", f".include {self.netlist}",
                 f"vdd vdd 0 pwl(0 0 20n {high})",
                 f"vclk clks 0 pulse(0 {high} 100n 1n 1n 49n 100n)",
                 "rclk clks clk 50",
                 f"xcg clk {' '.join(CLOCK_OUTPUTS)} vdd 0 clockgen"]
        lines += [f"xl{name} {name} 0 {CLOCK_LOAD}" for name in CLOCK_OUTPUTS]
        lines += [".control", "save v(ph2) v(ph2e)", f"tran 0.01n {CLOCK_STOP:.6g} 0 0.02n uic",
                  "set wr_singlescale", "set wr_vecnames", "wrdata clock.txt v(ph2) v(ph2e)", ".endc", ".end", ""]
        self.run("clock", "\n".join(lines))
        try:
            times, ph2, ph2e = read_record(self.folder / "clock.txt", ["ph2", "ph2e"])
        except MeasureError as error:
            raise CharacteriseError(str(error)) from None
        level = self.vdd / 2
        opened = max(first_crossing(times, ph2, level, True, CLOCK_PERIOD_START),
                     first_crossing(times, ph2e, level, True, CLOCK_PERIOD_START))
        closed = first_crossing(times, ph2e, level, False, opened)
        return closed - opened


def characterise(root, header, netlist, folder, vdd, temp, report):
    started = time.monotonic()
    bench = Characteriser(root, header, netlist, folder, vdd, temp, report)
    params = {"temp": float(temp)}

    # Read the arrays
    counts = bench.arrays()
    params.update(counts)

    # Measure the offset at every code and the span over temperature
    offsets = bench.offsets()
    vos, trims = trim_table({code: offsets[bench.temp, code] for code in range(TOP_CODE + 1)})
    params["vos"] = vos
    params.update({f"trim{code}": value for code, value in enumerate(trims)})
    spans = {temp: offsets[temp, TOP_CODE] - offsets[temp, 0] for temp in (bench.temp, *DRIFT_TEMPS)}
    params["trim_tc"] = temperature_coefficient(spans[bench.temp], *(spans[temp] for temp in DRIFT_TEMPS))
    report(f"offsets: vos {vos * 1e6:+.3f} uV, trim span {spans[bench.temp] * 1e3:.3f} mV, "
           f"{spans[DRIFT_TEMPS[0]] * 1e3:.3f} mV at {DRIFT_TEMPS[0]:g} C, "
           f"{spans[DRIFT_TEMPS[1]] * 1e3:.3f} mV at {DRIFT_TEMPS[1]:g} C")

    # Fit the OTA curve around the code-32 offset
    coefficients, swing, zero = bench.curve(offsets[bench.temp, LOOP_CODE])
    params.update({f"curve{power}": value for power, value in enumerate(coefficients, start=1)})
    params["swing"] = swing
    report(f"curve zero {zero * 1e6:+.2f} uV with the summing nodes tied, "
           f"{offsets[bench.temp, LOOP_CODE] * 1e6:+.2f} uV on the DC feedback paths")

    # Measure the loop with the code-32 offset trimmed
    trimmed = -offsets[bench.temp, LOOP_CODE]
    fc, margin, beta = bench.loop(trimmed)
    c1, c2, c3 = (counts[name] for name in ("c1", "c2", "c3"))
    cp = (c2 + c3) / beta - (c1 + c2 + c3)
    report(f"loop: crossover {fc * 1e-6:.2f} MHz, margin {margin:.2f} deg, beta {beta:.5f}, cp {cp:+.3f} units")
    if cp < -CP_TOLERANCE:
        raise CharacteriseError(f"beta {beta:.5f} leaves a negative parasitic of {cp:.3f} units")
    if cp < 0:
        report(f"cp {cp:+.4f} units is within {CP_TOLERANCE} of zero, set to 0")
        cp = 0.0
    params.update(crossover=fc, margin=margin, cp=cp)

    # Measure the slew rate and the phase-2 time
    params["sr"] = bench.slew(trimmed, beta)
    params["t2"] = bench.phase2_time()
    report(f"t2 {params['t2'] * 1e9:.3f} ns")

    report(f"{bench.runs} ngspice runs in {time.monotonic() - started:.0f} s")
    for name in NAMES:
        finite(name, float(params[name]))
    return params


def report(line):
    print(f"characterise: {line}", file=sys.stderr, flush=True)


def environment(name):
    return signoff_environment(name, CharacteriseError)


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        params = characterise(Path.cwd(), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder,
                              float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")), report)
        write_parameters(params, folder / "params.txt", corner)
    except (TrimError, MeasureError, ValueError) as error:
        report(f"failed: {error}")
        return 1
    report(f"parameters written to {folder / 'params.txt'}")
    print(f"ota_gain_db = {-20 * math.log10(params['curve1']):.3f}")
    print(f"swing_v = {params['swing']:.4f}")
    print(f"crossover_mhz = {params['crossover'] * 1e-6:.3f}")
    print(f"margin_deg = {params['margin']:.3f}")
    print(f"cp_units = {params['cp']:.4f}")
    print(f"slew_v_per_us = {params['sr'] * 1e-6:.3f}")
    print(f"t2_ns = {params['t2'] * 1e9:.4f}")
    print(f"vos_mv = {params['vos'] * 1e3:.6f}")
    print(f"trim_step_mv = {(params['trim63'] - params['trim0']) / TOP_CODE * 1e3:.5f}")
    print(f"trim_tc_ppm_per_k = {params['trim_tc'] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
