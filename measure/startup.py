"""Start-up time"""

import numpy as np

from measure.waveform import MeasureError, held_record, run_folder

RAMP_END = 1e-6
BAND = 20e-3
RECORD_END = 7e-6
TAIL = 1e-6


# startup.txt in the run folder, four columns, from
#   wrdata startup.txt v(outp)-v(vcm) v(outn)-v(vcm) v(clk)
# vdd, vcm and the bias current ramp from 0 to their values over the first 1 us, and the
# record must reach 7 us. The outputs are read as held samples, once each cycle at the end
# of phase 1, where the ADC reads them. The start-up time runs from the ramp's end to the
# first held sample after which both outputs stay within 20 mV of vcm. The last 1 us
# must hold, so a record that only just settles at its end fails. The common-mode error
# is the mean of the held outputs' common mode less vcm over that last 1 us.
def measure(path):
    times, held = held_record(path, ["outp", "outn", "clk"], RECORD_END)
    held_plus, held_minus = held["outp"], held["outn"]

    outside = (np.abs(held_plus) > BAND) | (np.abs(held_minus) > BAND)
    if outside[times > RECORD_END - TAIL].any():
        worst = max(np.abs(held_plus[-1]), np.abs(held_minus[-1]))
        raise MeasureError(f"outputs are still {worst * 1e3:.1f} mV from vcm in the last 1 us")
    late = np.nonzero(outside)[0]
    settled = times[late[-1] + 1] if len(late) else times[0]
    tail = times > RECORD_END - TAIL
    common = 0.5 * (held_plus[tail] + held_minus[tail])
    return {"settle_us": max(settled - RAMP_END, 0.0) * 1e6, "cm_error_mv": float(np.mean(common)) * 1e3}


def main():
    figures = measure(run_folder() / "startup.txt")
    print(f"settle_us = {figures['settle_us']:.3f}")
    print(f"cm_error_mv = {figures['cm_error_mv']:.3f}")
