"""Model command bench"""

import os
import sys
import time
from pathlib import Path

from measure.response import measure as measure_response
from measure.waveform import MeasureError
from model import run
from model.characterise import characterise, write_parameters
from trim.deck import deck_head, design_files, environment, run_ngspice
from trim.search import TrimError

TONE_DECK = "benches/response.inc"


def report(line):
    print(f"model: {line}", file=sys.stderr, flush=True)


# Whole filter on transistors with the response bench's stimulus, so that both gains
# at 500 kHz come from the same levels, tone and reading
def transistor_response(root, header, netlist, folder, temp):
    lines = deck_head("model bench, whole filter on transistors, DC levels then a 500 kHz tone",
                      header, netlist, design_files(root, netlist))
    lines += [".param incm_shift = 0", f".include {root / TONE_DECK}", ".end", ""]
    run_ngspice(folder, "transistor_response", "\n".join(lines), temp, report)
    return measure_response(folder / "response.txt")


def bench():
    started = time.monotonic()
    root = Path.cwd().resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    report(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, {temp:g} C, {vdd:g} V")

    # Characterise the blocks at this corner
    parameters = characterise(root, header, netlist, folder, vdd, temp, report)
    path = folder / "params.txt"
    write_parameters(parameters, path)
    report(f"parameters written to {path}")

    # Run the model
    binary = run.build(folder)
    model = run.response(binary, path, folder)
    report(f"model DC gain {model['dc_gain_db']:+.4f} dB, 500 kHz {model['gain_500k_db']:+.4f} dB")
    spectrum = run.spectrum(binary, path, folder)
    report(f"model SFDR {spectrum['sfdr_db']:.2f} dB at 1.6 Vpp, 100.1 kHz")

    # Run the transistors
    transistor = transistor_response(root, header, netlist, folder, temp)
    report(f"transistor DC gain {transistor['dc_gain_db']:+.4f} dB, "
           f"500 kHz {transistor['gain_500k_db']:+.4f} dB")

    report(f"done in {time.monotonic() - started:.0f} s")
    print(f"gain_error_db = {model['gain_500k_db'] - transistor['gain_500k_db']:.4f}")
    print(f"sfdr_db = {spectrum['sfdr_db']:.2f}")
    print(f"model_gain_500k_db = {model['gain_500k_db']:.4f}")
    print(f"model_dc_gain_db = {model['dc_gain_db']:.4f}")
    print(f"transistor_gain_500k_db = {transistor['gain_500k_db']:.4f}")
    print(f"transistor_dc_gain_db = {transistor['dc_gain_db']:.4f}")


def main():
    try:
        bench()
    except (MeasureError, TrimError, run.ModelError) as error:
        report(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
