"""Noise contributions of the phase-2 network, device by device and block by block"""

import math
import re

from measure.waveform import FILTER_POLE, MeasureError, run_folder

# noise_contrib.txt in the run folder, from
#   noise v(outp,outn) vcm dec 20 1k 2g 1
#   print all > noise_contrib.txt
# run in the integrated-noise plot. Each generator's integrated output noise is a line
#   onoise_total.m.xota.xm3.msky130_fd_pr__nfet_01v8_lvt.id = 7.81e-05
#   onoise_total_r.xota.xrza.rbody_thermal = 3.41e-05
# and each device's own total is the line without the generator's suffix.
LINE = re.compile(r"^(onoise_total(?:_r)?\.\S+?)\s*=\s*(\S+)\s*$", re.MULTILINE)
TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$", re.MULTILINE)

# The state of the filter holds 1/(1 - p^2) of each update's independent sample, and the
# filter's DC gain is 1, so a variance at the output is referred to the input by this.
ACCUMULATION = 1 / (1 - FILTER_POLE ** 2)

# Block of each instance path, first match wins. The paths are those of the noise bench's
# phase-2 network (benches/network.inc): xota, xcmfb, xdac, xbias and the switches.
BLOCKS = (
    ("pair", r"^xota\.xm[12]\."),
    ("tail", r"^xota\.xm(tail|ref)\."),
    ("loads", r"^xota\.(xm[34]|xr[12]|xcb[12])\."),
    ("second stage nmos", r"^xota\.xm6[ab]\."),
    ("second stage pmos", r"^xota\.xm7[ab]\."),
    ("nulling resistors", r"^xota\.xrz[ab]\."),
    ("cmfb", r"^(xcmfb\.|xota\.(xm6r|xm7r|xcr)\.)"),
    ("trim dac", r"^xdac\."),
    ("bias", r"^xbias\."),
    ("switches", r"^xs\d+[pn]\."),
)
OTHER = "other"
NAMES = [name for name, _ in BLOCKS] + [OTHER]

# Generators whose name ends so are flicker noise, the rest white (thermal and shot)
FLICKER = re.compile(r"(^|[._])1overf$")


def block_of(path):
    for name, pattern in BLOCKS:
        if re.search(pattern, path):
            return name
    return OTHER


def generator(key):
    """(instance path, generator) of a generator's key, or None for a device's own total."""
    if key.startswith("onoise_total_r."):
        # resistors: onoise_total_r.<path>.<generator>, generator rbody_thermal or rhead_1overf
        path, _, name = key[len("onoise_total_r."):].rpartition(".")
        if "_" not in name:
            return None
        return path, name
    # MOSFETs: onoise_total.m.<path>.<model>[.<generator>]
    rest = key[len("onoise_total.m."):]
    parts = rest.split(".")
    models = [i for i, part in enumerate(parts) if part.startswith("msky130_")]
    if not models:
        raise MeasureError(f"no device model in {key}")
    model = models[-1]
    if model == len(parts) - 1:
        return None
    return ".".join(parts[:model]), ".".join(parts[model + 1:])


def contributions(text):
    """{(path, generator): output variance in V^2} and the total output variance."""
    total = TOTAL.findall(text)
    if len(total) != 1:
        raise MeasureError(f"{len(total)} lines of onoise_total in the noise contributions")
    values = {}
    for key, value in LINE.findall(text):
        try:
            rms = float(value)
        except ValueError:
            raise MeasureError(f"unparsable {key} = {value!r}") from None
        found = generator(key)
        if found is None:
            continue
        if not math.isfinite(rms) or rms < 0:
            raise MeasureError(f"{key} = {value}")
        values[found] = rms * rms
    if not values:
        raise MeasureError("no generator lines in the noise contributions")
    return values, float(total[0]) ** 2


def breakdown(values):
    """{block: {"white": V^2, "flicker": V^2}} at the output, and {device: V^2}."""
    blocks = {name: {"white": 0.0, "flicker": 0.0} for name in NAMES}
    devices = {}
    for (path, name), variance in values.items():
        kind = "flicker" if FLICKER.search(name) else "white"
        blocks[block_of(path + ".")][kind] += variance
        devices[path] = devices.get(path, 0.0) + variance
    return blocks, devices


def referred_uv(variance):
    """Input-referred rms in uV of an output variance sampled once each update."""
    return math.sqrt(variance * ACCUMULATION) * 1e6


def measure(text, report=print):
    values, total = contributions(text)
    blocks, devices = breakdown(values)
    summed = sum(sum(kinds.values()) for kinds in blocks.values())
    # The generators must add up to the analysis's own total
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise MeasureError(f"generators add up to {summed:.4e} V^2, the total is {total:.4e} V^2")

    report(f"{'block':20s} {'white uV':>9s} {'flicker uV':>10s} {'share %':>8s}")
    figures = {}
    for name in NAMES:
        white, flicker = blocks[name]["white"], blocks[name]["flicker"]
        report(f"{name:20s} {referred_uv(white):9.2f} {referred_uv(flicker):10.2f} "
               f"{100 * (white + flicker) / total:8.2f}")
        key = name.replace(" ", "_")
        figures[f"noise_{key}_uv"] = referred_uv(white + flicker)
    figures["noise_flicker_uv"] = referred_uv(sum(kinds["flicker"] for kinds in blocks.values()))
    figures["noise_ota_part_uv"] = referred_uv(total)

    report("largest devices:")
    for path, variance in sorted(devices.items(), key=lambda item: -item[1])[:12]:
        report(f"  {path:28s} {referred_uv(variance):8.2f} uV {100 * variance / total:6.2f} %")
    return figures


def main():
    path = run_folder() / "noise_contrib.txt"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    for name, value in measure(path.read_text(), report=lambda line: print(f"# {line}")).items():
        print(f"{name} = {value:.2f}")
