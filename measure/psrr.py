"""Supply rejection"""

import math

from measure.waveform import (MeasureError, held_record, run_folder, tone_amplitude, tone_amplitude_after_decay,
                              tone_window)

RIPPLE_FREQUENCY = 250e3
RIPPLE_START = 2e-6
RIPPLE_PERIODS = 1
RECORD_END = 6e-6


# psrr.txt in the run folder, four columns, from
#   wrdata psrr.txt v(outp)-v(outn) v(clk) v(vdd)
# Both inputs sit at vcm and vdd carries a 10 mV peak ripple at 250 kHz. The record must
# reach 6 us. The ripple on vdd and on the held output are both read at the held-sample
# times over one ripple period from 2 us. The deck starts the outputs near vcm, but what
# is left of the start can still exceed the ripple of a good sample, so the decay at the
# filter's pole is fitted out with the tone.
def measure(path):
    times, held = held_record(path, ["out", "clk", "vdd"], RECORD_END)

    window_times, window = tone_window(times, held["out"], RIPPLE_START, RIPPLE_FREQUENCY, RIPPLE_PERIODS)
    _, supply = tone_window(times, held["vdd"], RIPPLE_START, RIPPLE_FREQUENCY, RIPPLE_PERIODS)
    ripple_out = tone_amplitude_after_decay(window_times, window, RIPPLE_FREQUENCY)
    ripple_in = tone_amplitude(window_times, supply, RIPPLE_FREQUENCY)
    if not ripple_in > 1e-4:
        raise MeasureError(f"vdd carries only {ripple_in * 1e3:.4f} mV of ripple at 250 kHz")
    if not ripple_out > 0:
        raise MeasureError("no 250 kHz component at the output")
    return {"psrr_db": 20 * math.log10(ripple_in / ripple_out)}


def main():
    figures = measure(run_folder() / "psrr.txt")
    print(f"psrr_db = {figures['psrr_db']:.3f}")
