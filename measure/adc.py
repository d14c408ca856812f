"""Filter response read from the ADC's own samples"""

import math

import numpy as np

from measure.waveform import (CLOCK_PERIOD, MeasureError, clock_edges, crossings, final_level, read_record,
                              require_span, run_folder, scan_pole)

DC_LEVEL = 0.3
STEP = 2e-6
TONE_FREQUENCY = 500e3
TONE_PEAK = 0.3
LEVEL_START = 0.5e-6
LEVEL_SAMPLES = 4
TONE_SAMPLES = 8
SETTLE = 0.3e-6
RECORD_END = 6e-6

# The ADC takes every fourth output.
SAMPLE_PERIOD = 4 * CLOCK_PERIOD

# A sample is read this long after the strobe falls through vdd/2, once the ADC's
# switch has opened and its capacitors hold.
HOLD_DELAY = 1e-9

# The strobe falls as clk rises, through the gate, so each fall lies this close to a
# rising clk crossing.
FALL_AFTER_CLK = 2e-9


def adc_samples(time, adc, strobe, clk):
    """Times of the strobe's falls, the ADC's held differential sample after each, and
    the number of gaps between falls other than four clock periods.

    Each fall must come with a rising clk crossing, as the gate makes it. With the
    bench's time steps the gate-level counter that picks every fourth cycle slips now
    and then (benches/adc.inc), so a gap of another whole number of periods is counted,
    not refused."""
    rising, _, level = clock_edges(time, clk)
    falls = crossings(time, strobe, level, rising=False)
    falls = falls[falls + HOLD_DELAY <= time[-1]]
    if len(falls) < 3:
        raise MeasureError(f"the strobe falls {len(falls)} times")
    nearest = rising[np.argmin(np.abs(falls[:, None] - rising[None, :]), axis=1)]
    lag = falls - nearest
    if np.any(np.abs(lag) > FALL_AFTER_CLK):
        worst = lag[np.argmax(np.abs(lag))]
        raise MeasureError(f"a strobe falls {worst * 1e9:.2f} ns after clk rises, "
                           f"within {FALL_AFTER_CLK * 1e9:.0f} ns expected")
    periods = np.diff(falls) / CLOCK_PERIOD
    if np.any(np.abs(periods - np.rint(periods)) > 0.05) or np.any(np.rint(periods) < 1):
        raise MeasureError(f"strobe falls {np.min(periods):.3f} to {np.max(periods):.3f} clock periods apart")
    slips = int(np.sum(np.rint(periods) != SAMPLE_PERIOD / CLOCK_PERIOD))
    return falls, np.interp(falls + HOLD_DELAY, time, adc), slips


def tone_fit(steps, times, values, pole, frequency):
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.ones_like(times), pole ** steps, np.cos(omega * times), np.sin(omega * times)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients, float(np.sum((basis @ coefficients - values) ** 2))


def level_and_tone(times, values, frequency):
    """Level and peak amplitude of a tone on it, with the filter's own decay fitted out.

    As in final_level, the decay's pole is found by a coarse and then a fine scan, so a
    sampled loop whose pole the ADC's charge has moved still reads right."""
    steps = np.rint((times - times[0]) / CLOCK_PERIOD)
    pole = scan_pole(lambda pole: tone_fit(steps, times, values, pole, frequency)[1])
    coefficients, _ = tone_fit(steps, times, values, pole, frequency)
    return float(coefficients[0]), float(np.hypot(coefficients[2], coefficients[3]))


# adc.txt in the run folder, four columns, from
#   wrdata adc.txt v(ap)-v(an) v(strobe) v(clk)
# The differential input is +0.3 V DC to 2 us and then -0.3 V DC with a 500 kHz sine of
# 0.3 V peak on it, and the record must reach 6 us. The first level is fitted on the
# samples from 0.5 to 2 us (four when the strobe keeps to every fourth cycle) as a
# constant plus the filter's own decay, and the second level and the tone together on
# the samples from 2.3 us to the end (ten, two periods of the tone).
def measure(path):
    time, adc, strobe, clk = read_record(path, ["ap", "strobe", "clk"])
    require_span(time, RECORD_END, path)
    times, samples, slips = adc_samples(time, adc, strobe, clk)

    first = np.nonzero((times >= LEVEL_START) & (times < STEP))[0]
    if len(first) < LEVEL_SAMPLES:
        raise MeasureError(f"{len(first)} samples from {LEVEL_START * 1e6:.3f} to {STEP * 1e6:.3f} us, "
                           f"need {LEVEL_SAMPLES}")
    plus = final_level(times[first], samples[first])

    second = np.nonzero(times >= STEP + SETTLE)[0]
    if len(second) < TONE_SAMPLES:
        raise MeasureError(f"{len(second)} samples after {(STEP + SETTLE) * 1e6:.3f} us, need {TONE_SAMPLES}")
    minus, amplitude = level_and_tone(times[second], samples[second], TONE_FREQUENCY)

    gain = (plus - minus) / (2 * DC_LEVEL)
    if not gain > 0:
        raise MeasureError(f"DC gain is {gain:.4g}, the filter inverts or does not pass DC")
    if not amplitude > 0:
        raise MeasureError("no 500 kHz tone in the samples")
    return {
        "dc_gain_db": 20 * math.log10(gain),
        "gain_500k_db": 20 * math.log10(amplitude / (TONE_PEAK * gain)),
        "strobe_slips": slips,
    }


def main():
    figures = measure(run_folder() / "adc.txt")
    print(f"dc_gain_db = {figures['dc_gain_db']:.4f}")
    print(f"gain_500k_db = {figures['gain_500k_db']:.4f}")
    print(f"strobe_slips = {figures['strobe_slips']}")
