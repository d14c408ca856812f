"""Filter response"""

import math

import numpy as np

from measure.waveform import (MeasureError, final_level, held_record, run_folder, tone_amplitude_after_decay,
                              tone_window)

DC_LEVEL = 0.2
PLUS_END = 2e-6
MINUS_END = 4e-6
LEVEL_WINDOW = 1e-6
TONE_FREQUENCY = 500e3
TONE_PEAK = 0.2
TONE_START = 5e-6
TONE_PERIODS = 2
RECORD_END = 9e-6


def segment_level(times, values, end):
    chosen = (times >= end - LEVEL_WINDOW) & (times < end)
    return final_level(times[chosen], values[chosen])


# response.txt in the run folder, three columns, from
#   wrdata response.txt v(outp)-v(outn) v(clk)
# The differential input is +0.2 V DC from 0 to 2 us, -0.2 V DC from 2 to 4 us and a
# 500 kHz sine of 0.2 V peak from 4 us on, and the record must reach 9 us. Each DC level
# is fitted over the last 1 us of its segment as a constant plus the filter's own decay,
# so the segments can end before the step has died away. The tone is read over two
# periods from 5 us with the same decay fitted out.
def measure(path):
    times, held = held_record(path, ["out", "clk"], RECORD_END)
    held = held["out"]

    plus = segment_level(times, held, PLUS_END)
    minus = segment_level(times, held, MINUS_END)
    gain = (plus - minus) / (2 * DC_LEVEL)
    if not gain > 0:
        raise MeasureError(f"DC gain is {gain:.4g}, the filter inverts or does not pass DC")

    window_times, window = tone_window(times, held, TONE_START, TONE_FREQUENCY, TONE_PERIODS)
    amplitude = tone_amplitude_after_decay(window_times, window, TONE_FREQUENCY)
    if not amplitude > 0:
        raise MeasureError("no 500 kHz tone at the output")
    return {
        "dc_gain_db": 20 * math.log10(gain),
        "gain_500k_db": 20 * math.log10(amplitude / (TONE_PEAK * gain)),
    }


def main():
    figures = measure(run_folder() / "response.txt")
    print(f"dc_gain_db = {figures['dc_gain_db']:.4f}")
    print(f"gain_500k_db = {figures['gain_500k_db']:.4f}")
