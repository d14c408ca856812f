"""Trim code search"""

import math
from dataclasses import dataclass, field

from measure.waveform import FILTER_POLE

BITS = 6
TOP_CODE = (1 << BITS) - 1

# Raising the trim code raises v(outp) - v(outn), in the rst state and when clocked.
TRIM_SIGN = +1

VCM = 0.9
CM_LIMIT = 0.1
POLE = FILTER_POLE
DC_GAIN = 1.0

# Step at the filter input at tt, from the range-end runs of make trim-range
FILTER_STEP = 0.52e-3

# A neighbour code can only read a smaller offset when the remaining offset exceeds half
# the smallest step that a code can make. The step between two codes is at least
# (1 - 0.25) of the DAC's own, by the quarter-step DNL that the trimdac bench holds in
# every mismatch sample (rows trim_dnl and trim_dnl_mismatch), and the DAC's step is
# at least 0.92 of FILTER_STEP, the least span over the 30 mismatch samples at tt
# (30.1 against 32.6 mV, trimdac bench and make trim-range). Half of 0.75 x 0.92 is
# 0.345; 0.33 leaves a further 4% for the clocked reading.
NEIGHBOUR_FLOOR = 0.33

# A second run of the same deck must repeat its reading, or the mismatch draw moved.
REPEAT_TOLERANCE = 1e-6


class TrimError(Exception):
    pass


def quiet(line):
    pass


def checked(code, reading, vcm=VCM, cm_limit=CM_LIMIT):
    try:
        vdiff, vcm_out = (float(value) for value in reading)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: unreadable reading {reading!r}") from None
    if not (math.isfinite(vdiff) and math.isfinite(vcm_out)):
        raise TrimError(f"code {code}: reading is not finite ({vdiff}, {vcm_out})")
    if abs(vcm_out - vcm) > cm_limit:
        raise TrimError(f"code {code}: output common mode is {(vcm_out - vcm) * 1e3:+.1f} mV from vcm")
    return vdiff, vcm_out


@dataclass
class Search:
    code: int
    below: int
    readings: dict = field(default_factory=dict)


def search(read, vcm=VCM, cm_limit=CM_LIMIT, report=quiet):
    """Successive approximation on the sign of v(outp) - v(outn), read(code) -> (vdiff, vcm_out)."""
    readings = {}

    def vdiff(code):
        if code not in readings:
            readings[code] = checked(code, read(code), vcm, cm_limit)
            report(f"code {code:2d}: vdiff {readings[code][0] * 1e3:+10.4f} mV, "
                   f"cm {(readings[code][1] - vcm) * 1e3:+7.2f} mV")
        return readings[code][0]

    # Set bits from trim5 down while the output stays below zero
    below = 0
    for bit in reversed(range(BITS)):
        trial = below | (1 << bit)
        if TRIM_SIGN * vdiff(trial) < 0:
            below = trial

    # Require a sign change between the last code below zero and the next one
    above = below + 1
    if above > TOP_CODE:
        raise TrimError(f"output stays below zero up to code {TOP_CODE}, "
                        "offset outside the trim range or reading inverted")
    low, high = vdiff(below), vdiff(above)
    if not TRIM_SIGN * low < 0 <= TRIM_SIGN * high:
        raise TrimError(f"no sign change between codes {below} ({low * 1e3:+.4f} mV) and "
                        f"{above} ({high * 1e3:+.4f} mV), offset outside the range or reading inverted")

    # Read one code again to show that the mismatch draw is kept
    repeat = checked(below, read(below), vcm, cm_limit)[0]
    if abs(repeat - low) > REPEAT_TOLERANCE * max(1.0, abs(low)):
        raise TrimError(f"code {below} read {low!r} and then {repeat!r}, the mismatch draw changed")
    report(f"code {below:2d} again: vdiff {repeat * 1e3:+10.4f} mV")

    code = below if abs(low) <= abs(high) else above
    return Search(code=code, below=below, readings=readings)


def final_value(held, pole=POLE, pairs=4):
    """Final value of a first-order update sequence, from its last pairs of held samples."""
    if len(held) < pairs + 1:
        raise TrimError(f"{len(held)} held samples, need {pairs + 1}")
    last = [float(value) for value in held[-(pairs + 1):]]
    if not all(math.isfinite(value) for value in last):
        raise TrimError(f"held samples are not finite: {last}")
    estimates = [(now - pole * before) / (1 - pole) for before, now in zip(last, last[1:])]
    return sum(estimates) / len(estimates)


def refine(code, offset_of, step=FILTER_STEP, floor=NEIGHBOUR_FLOOR, report=quiet):
    """Move the code by the clocked offset and keep the best code measured. The neighbour
    toward the remaining offset is measured only when that offset exceeds floor x step,
    below which no neighbour can read less."""
    offsets = {}

    def offset(trial):
        if trial not in offsets:
            value = float(offset_of(trial))
            if not math.isfinite(value):
                raise TrimError(f"code {trial}: offset is not finite")
            offsets[trial] = value
            report(f"code {trial:2d}: filter offset {value * 1e3:+.4f} mV")
        return offsets[trial]

    # Move against the measured offset by whole steps
    moved = code - TRIM_SIGN * round(offset(code) / step)
    moved = min(max(moved, 0), TOP_CODE)

    # Try the neighbour toward the remaining offset, where it could read less
    remaining = offset(moved)
    if abs(remaining) > floor * step:
        neighbour = moved - TRIM_SIGN * (1 if remaining > 0 else -1)
        if 0 <= neighbour <= TOP_CODE:
            offset(neighbour)

    best = min(offsets, key=lambda trial: abs(offsets[trial]))
    return best, offsets
