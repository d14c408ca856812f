#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waveform import read_record  # noqa: E402
from model import run  # noqa: E402
from trim.search import FILTER_STEP, TOP_CODE  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
MID_CODE = 32
RESPONSE_SAMPLES = 1000
RESPONSE_CYCLES = (1, 2, 3, 5, 8, 12, 20, 30, 40, 50, 60, 80, 100, 150, 200, 250, 300, 350, 400, 450, 490)
RESPONSE_PEAK = 0.2
STEP_WINDOW = (2.3e-6, 4.0e-6)
FIGURE_SIZE = (5.0, 3.2)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
FILTER_OFFSET = re.compile(r"^trim: code\s+(\d+): filter offset (\S+) mV$", re.MULTILINE)


def report(line):
    print(f"datasheet-plots: {line}", flush=True)


def printed(path):
    if not path.is_file():
        raise SystemExit(f"datasheet-plots: {path} is missing")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    report(f"wrote {path}")


# Frequency response of the model with the transistor points
def response_plot(spec, binary, folder, output):
    params = spec / "model" / "tt" / "params.txt"
    frequencies, gains = [], []
    for cycles in RESPONSE_CYCLES:
        frequency = cycles * run.SAMPLE_RATE / RESPONSE_SAMPLES
        record = run.simulate(binary, params, folder, stim="sine", amp=RESPONSE_PEAK, freq=frequency,
                              cycles=run.START_UP + RESPONSE_SAMPLES)
        amplitude = run.tone_amplitude(record["vout"][run.START_UP:], cycles)
        frequencies.append(frequency)
        gains.append(20 * math.log10(amplitude / RESPONSE_PEAK))
    dc_gain = printed(spec / "model" / "tt" / "command.log")["model_dc_gain_db"]

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(frequencies, np.array(gains) - dc_gain, "-", color="0.3", label="model, tt")
    for corner in CORNERS:
        figures = printed(spec / "response" / corner / "post.log")
        axes.semilogx([500e3], [figures["gain_500k_db"]], "o", markersize=4, label=f"transistors, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain relative to DC (dB)")
    axes.grid(True, which="both", color="0.85")
    axes.legend(fontsize=7)
    save(figure, output)


# Full-scale step on transistors
def step_plot(spec, output):
    time, values = read_record(spec / "settling" / "tt" / "settling.txt", ["out", "clk"])[:2]
    chosen = (time >= STEP_WINDOW[0]) & (time <= STEP_WINDOW[1])
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(time[chosen] * 1e6, values[chosen], color="0.2", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("v(outp) - v(outn) (V)")
    axes.grid(True, color="0.85")
    save(figure, output)


# Offsets before and after trim over the mismatch samples
def trim_offsets(spec):
    before, after = [], []
    logs = (spec / "trim").glob("tt_sample_*/command.log")
    for log in sorted(logs, key=lambda path: int(path.parent.name.rsplit("_", 1)[1])):
        text = log.read_text()
        figures = printed(log)
        measured = {int(code): float(value) for code, value in FILTER_OFFSET.findall(text)}
        code = int(figures["code"])
        if code not in measured:
            raise SystemExit(f"datasheet-plots: no filter offset of the kept code {code} in {log}")

        # Take the sample's own step where the refinement measured two codes
        step = FILTER_STEP * 1e3
        others = [other for other in measured if other != code]
        if others:
            step = (measured[code] - measured[others[0]]) / (code - others[0])
        before.append(measured[code] + (MID_CODE - code) * step)
        after.append(figures["offset_mv"])
    if not after:
        raise SystemExit(f"datasheet-plots: no trim samples under {spec / 'trim'}")
    return np.array(before), np.array(after)


def offset_plot(spec, output):
    before, after = trim_offsets(spec)
    report(f"{len(after)} samples: before trim {np.min(before):+.3f} to {np.max(before):+.3f} mV, "
           f"after trim worst {np.max(np.abs(after)):.4f} mV")
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    samples = np.arange(1, len(after) + 1)
    axes.plot(samples, before, "o", markersize=4, color="0.6", label="code 32 (estimated)")
    axes.plot(samples, after, "o", markersize=4, color="0.1", label="after trim, magnitude")
    axes.axhspan(-0.5, 0.5, color="0.9", zorder=0)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("offset at the filter input (mV)")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7)
    save(figure, output)
    return before, after


# Offset against code on the model
def transfer_plot(spec, binary, folder, output):
    params = spec / "model" / "tt" / "params.txt"
    codes = list(range(TOP_CODE + 1))
    offsets = np.array(run.offsets(binary, params, folder, codes)) * 1e3
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(codes, offsets, ".-", color="0.2", markersize=4, linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset at the filter input (mV)")
    axes.grid(True, color="0.85")
    save(figure, output)
    return offsets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run of signoff/ullsift.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    spec = arguments.spec.resolve()
    folder = ROOT / "build" / "datasheet"
    folder.mkdir(parents=True, exist_ok=True)

    binary = run.build(folder)
    response_plot(spec, binary, folder, arguments.out / "response.png")
    step_plot(spec, arguments.out / "step.png")
    offset_plot(spec, arguments.out / "offset_trim.png")
    offsets = transfer_plot(spec, binary, folder, arguments.out / "trim_transfer.png")
    report(f"trim transfer on the model: {offsets[0]:+.3f} mV at code 0, {offsets[-1]:+.3f} mV at code {TOP_CODE}")


if __name__ == "__main__":
    main()
