#!/usr/bin/env python3
"""Noise estimate cross-check"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.noise import FLICKER, breakdown, contributions, referred_uv  # noqa: E402
from measure.waveform import CLOCK_PERIOD, FILTER_POLE, MeasureError, held_record  # noqa: E402
from trim.deck import printed_values as deck_values  # noqa: E402

CONFIG = "signoff/ullsift.toml"
CORNER = "tt"
FOLDER = ROOT / "build" / "noise_check"
SEED = 1
SHARE = 0.9

# Sources are sized at 100 MHz because the second-stage PMOS flicker noise is as large as
# its white noise near 1 MHz.
FREQUENCY = 100e6
FLICKER_LIMIT = 0.05
STEP = 0.2e-9
SETTLE = 1e-6
UPDATES = 200
STOP = SETTLE + UPDATES * CLOCK_PERIOD
OTA = "xota"
BOLTZMANN = 1.380649e-23
PROGRESS_S = 300
INPUT_SOURCES = ("vdcp", "vacp", "vdcn", "vacn")

FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|no such vector|is not available|"
                     r"unknown parameter|could not find|failed!", re.IGNORECASE | re.MULTILINE)
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


class CheckError(Exception):
    pass


def report(line):
    print(f"noise-check: {line}", flush=True)


def tree_state():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, check=True, capture_output=True, text=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()]
    if not changed:
        return f"commit {commit}, clean work tree"
    return f"commit {commit}, uncommitted changes to {', '.join(changed)}"


# Deck pieces

def only_index(lines, wanted, path):
    found = [i for i, line in enumerate(lines) if line.strip().lower() == wanted]
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} lines of {wanted!r}, expected one")
    return found[0]


def split_deck(text, path):
    """Header up to the cells include, the bench, its control lines, and the lines after .endc."""
    lines = text.splitlines()
    include = only_index(lines, ".include cells.spice", path)
    control = only_index(lines, ".control", path)
    end = only_index(lines, ".endc", path)
    if not include < control < end:
        raise CheckError(f"{path}: cells include, .control and .endc are out of order")
    return lines[:include], lines[include + 1:control], lines[control + 1:end], lines[end + 1:]


def with_seed(header, seed, path):
    # ngspice keeps the first .option seed and ignores a later one or a set rndseed,
    # so the header's own value is replaced.
    pattern = re.compile(r"^(\.option\b.*\bseed=)(\S+)", re.IGNORECASE)
    found = [i for i, line in enumerate(header) if pattern.search(line)]
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} .option lines with a seed in the header, expected one")
    header = list(header)
    header[found[0]] = pattern.sub(rf"\g<1>{seed}", header[found[0]])
    return header


def temperature(header, path):
    found = [line.split() for line in header if line.lower().startswith(".temp")]
    if len(found) != 1 or len(found[0]) != 2:
        raise CheckError(f"{path}: the header must set .temp once")
    try:
        return float(found[0][1])
    except ValueError:
        raise CheckError(f"{path}: unparsable {' '.join(found[0])!r}") from None


# OTA subcircuit

def ota_span(lines, path):
    starts = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+ota\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise CheckError(f"{path}: {len(starts)} definitions of the ota subcircuit, expected one")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.IGNORECASE):
            return starts[0], end
    raise CheckError(f"{path}: the ota subcircuit has no .ends")


def ota_devices(cells, path):
    """{instance: (kind, model, (node, node))} of the OTA, with the nodes that a noise current crosses."""
    lines = cells.splitlines()
    start, end = ota_span(lines, path)
    statements = []
    for line in lines[start + 1:end]:
        if line.startswith("+"):
            if not statements:
                raise CheckError(f"{path}: continuation line first in the ota subcircuit")
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append(line)

    devices = {}
    for statement in statements:
        fields = statement.split("$")[0].split()
        models = [i for i, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if not models:
            continue
        model = fields[models[0]]
        if re.search(r"__[np]fet_", model) and models[0] == 5:
            kind = "nmos" if "__nfet_" in model else "pmos"
            devices[fields[0].lower()] = (kind, model, (fields[1], fields[3]))
        elif "__res_" in model and models[0] == 4:
            devices[fields[0].lower()] = ("resistor", model, (fields[1], fields[2]))
        else:
            devices[fields[0].lower()] = ("other", model, ())
    return devices


def with_ota_lines(cells, extra, path):
    lines = cells.splitlines()
    _, end = ota_span(lines, path)
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


# Device choice and densities

def choose(devices, total, share=SHARE):
    """Largest devices by output variance until they hold the share of the total."""
    chosen, held = [], 0.0
    for path, variance in sorted(devices.items(), key=lambda item: (-item[1], item[0])):
        if held >= share * total:
            break
        chosen.append(path)
        held += variance
    if held < share * total:
        raise CheckError(f"every device together holds only {100 * held / total:.1f}% of the output variance")
    return chosen


def densities(text):
    """{(path, generator): V^2/Hz} and the total from a printed noise spectrum at one frequency.

    The lines are renamed to the integrated plot's form so that measure.noise reads them."""
    text = re.sub(r"^onoise_spectrum\s*=", "onoise_total =", text, flags=re.MULTILINE)
    text = re.sub(r"^onoise\.m\.", "onoise_total.m.", text, flags=re.MULTILINE)
    text = re.sub(r"^onoise_r\.", "onoise_total_r.", text, flags=re.MULTILINE)
    values, total = contributions(text)
    summed = sum(values.values())
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise CheckError(f"generator densities add up to {summed:.4e} V^2/Hz, the total is {total:.4e} V^2/Hz")
    return values, total


def printed_values(text, names):
    return deck_values(text, names, error=CheckError)


def source_sigma(density, step=STEP):
    """Standard deviation of a held random current of step `step` whose one-sided white density is `density`."""
    return math.sqrt(density / (2 * step))


def relative_error(count, pole=FILTER_POLE):
    """Relative standard error of the rms of `count` held samples of a first-order recursion."""
    return math.sqrt((1 + pole ** 2) / (1 - pole ** 2) / (2 * count))


# Transient bench

def quiet_inputs(bench, path):
    """The response bench with both inputs held at the common mode and the outputs started alike."""
    lines, seen, starts = [], [], 0
    for line in bench:
        fields = line.split()
        if fields and fields[0].lower() in INPUT_SOURCES:
            seen.append(fields[0].lower())
            lines.append(f"{fields[0]} {fields[1]} {fields[2]} 0")
        elif fields and fields[0].lower() == ".ic":
            starts += 1
            levels = dict(re.findall(r"v\((outp|outn)\)=(\S+)", line, re.IGNORECASE))
            if set(levels) != {"outp", "outn"}:
                raise CheckError(f"{path}: .ic line without v(outp) and v(outn): {line!r}")
            try:
                middle = (float(levels["outp"]) + float(levels["outn"])) / 2
            except ValueError:
                raise CheckError(f"{path}: unparsable {line!r}") from None
            lines.append(re.sub(r"(v\((outp|outn)\)=)\S+", rf"\g<1>{middle:g}", line, flags=re.IGNORECASE))
        else:
            lines.append(line)
    if sorted(seen) != sorted(INPUT_SOURCES) or starts != 1:
        raise CheckError(f"{path}: expected one line each of {', '.join(INPUT_SOURCES)} and .ic")
    return lines


# Runs

def signoff_run(bench):
    out = FOLDER / bench
    log = FOLDER / f"{bench}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--schematic", "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    report(" ".join(command))
    started = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        raise CheckError(f"signoff sim {bench} exited with {result.returncode}, see {log}")

    run = out / "spec" / bench / CORNER
    for path in (run / "run.sp", run / "cells.spice", run / "run.log", out / "spice" / ".spiceinit"):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    failure = FAILURE.search((run / "run.log").read_text(errors="replace"))
    if failure:
        raise CheckError(f"ngspice reports {failure.group(0).strip()!r}, see {run / 'run.log'}")
    report(f"signoff sim {bench} took {elapsed:.0f} s")
    return run, out / "spice", elapsed


def ngspice(folder, stem, text, init, temp):
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    report(f"ngspice -b {deck.relative_to(ROOT)}")
    started = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=environment)
        while True:
            try:
                process.wait(timeout=PROGRESS_S)
                break
            except subprocess.TimeoutExpired:
                report(f"{stem} running for {(time.monotonic() - started) / 60:.0f} min")
    elapsed = time.monotonic() - started

    out = log.read_text(errors="replace")
    if process.returncode != 0:
        raise CheckError(f"ngspice exited with {process.returncode}, see {log}")
    failure = FAILURE.search(out)
    if failure:
        raise CheckError(f"ngspice reports {failure.group(0).strip()!r}, see {log}")
    temps = {float(value) for value in ANALYSIS_TEMP.findall(out)}
    if temps != {temp}:
        raise CheckError(f"analyses ran at {sorted(temps)} C, expected {temp:g} C, see {log}")
    report(f"{stem} took {elapsed:.0f} s")
    return out, elapsed


# Source sizes

def size_sources(run, init, chosen, ota):
    folder = FOLDER / "probe"
    folder.mkdir(exist_ok=True)
    header, bench, control, tail = split_deck((run / "run.sp").read_text(), run / "run.sp")
    temp = temperature(header, run / "run.sp")

    starts = [i for i, line in enumerate(control) if line.strip().lower().startswith("noise ")]
    if len(starts) != 1:
        raise CheckError(f"{run / 'run.sp'}: {len(starts)} noise commands, expected one")

    probes, commands = [], control[:starts[0]]
    for path in chosen:
        name = path.split(".", 1)[1]
        kind, model, (plus, minus) = ota[name]
        probes.append(f"iprobe_{name} {plus} {minus} dc 0 ac 0")
        if kind != "resistor":
            commands += [f"let gm_{name} = @m.{path}.m{model}[gm]", f"print gm_{name}"]
    commands += [f"noise v(outp,outn) vcm lin 1 {FREQUENCY:g} {FREQUENCY:g} 1", "print all > density.txt"]
    for path in chosen:
        name = path.split(".", 1)[1]
        commands += [f"alter @i.{OTA}.iprobe_{name}[acmag]=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                     f"let z_{name} = mag(v(outp,outn))", f"print z_{name}",
                     f"alter @i.{OTA}.iprobe_{name}[acmag]=0"]

    cells = (run / "cells.spice").read_text()
    (folder / "cells.spice").write_text(with_ota_lines(cells, ["* transimpedance probes", *probes],
                                                       run / "cells.spice"))
    deck = header + [".include cells.spice"] + bench + [".control"] + commands + [".endc"] + tail
    out, elapsed = ngspice(folder, "probe", "\n".join(deck) + "\n", init, temp)

    spectrum = folder / "density.txt"
    if not spectrum.is_file():
        raise CheckError(f"{spectrum} is missing")
    frequency = printed_values(spectrum.read_text(), ["frequency"])["frequency"]
    if not math.isclose(frequency, FREQUENCY, rel_tol=1e-9):
        raise CheckError(f"{spectrum} is at {frequency:g} Hz, expected {FREQUENCY:g} Hz")
    try:
        values, _ = densities(spectrum.read_text())
    except MeasureError as error:
        raise CheckError(f"{spectrum}: {error}") from None

    kelvin = temp + 273.15
    sizes = {}
    for path in chosen:
        name = path.split(".", 1)[1]
        kind = ota[name][0]
        white = sum(value for (owner, generator), value in values.items()
                    if owner == path and not FLICKER.search(generator))
        flicker = sum(value for (owner, generator), value in values.items()
                      if owner == path and FLICKER.search(generator))
        if not white > 0:
            raise CheckError(f"{path} has no white noise at {FREQUENCY:g} Hz")
        if flicker > FLICKER_LIMIT * white:
            raise CheckError(f"{path}: flicker is {100 * flicker / white:.2f}% of the white density at "
                             f"{FREQUENCY:g} Hz, the limit is {100 * FLICKER_LIMIT:g}%")
        impedance = printed_values(out, [f"z_{name}"])[f"z_{name}"]
        if not impedance > 0:
            raise CheckError(f"no transimpedance from {path} to the output")
        density = white / impedance ** 2
        gm = printed_values(out, [f"gm_{name}"])[f"gm_{name}"] if kind != "resistor" else None
        gamma = density / (4 * BOLTZMANN * kelvin * gm) if gm else None
        sizes[path] = {"kind": kind, "nodes": ota[name][2], "density": density, "gm": gm, "gamma": gamma,
                       "flicker": flicker / white, "impedance": impedance}
    return sizes, temp, elapsed


# Seeded transient of the whole filter

def seeded_transient(run, init, sizes):
    folder = FOLDER / "transient"
    folder.mkdir(exist_ok=True)
    header, bench, _, tail = split_deck((run / "run.sp").read_text(), run / "run.sp")
    temp = temperature(header, run / "run.sp")
    header = with_seed(header, SEED, run / "run.sp")

    sources = ["* white drain-source and resistor noise, held over each step"]
    for path, size in sizes.items():
        name = path.split(".", 1)[1]
        plus, minus = size["nodes"]
        sigma = source_sigma(size["density"])
        sources.append(f"inoise_{name} {plus} {minus} dc 0 trrandom(2 {STEP:g} 0 {sigma:.6e} 0)")
    cells = (run / "cells.spice").read_text()
    (folder / "cells.spice").write_text(with_ota_lines(cells, sources, run / "cells.spice"))

    record = "record.txt"
    commands = ["save v(outp) v(outn) v(clk)", f"tran 0.2n {STOP:.4g} 0 2n", "set wr_singlescale", "set wr_vecnames",
                f"wrdata {record} v(outp)-v(outn) v(clk)"]
    deck = header + [".include cells.spice"] + quiet_inputs(bench, run / "run.sp") + [".control"] + commands \
        + [".endc"] + tail
    _, elapsed = ngspice(folder, "transient", "\n".join(deck) + "\n", init, temp)

    try:
        times, held = held_record(folder / record, ["out", "clk"], STOP)
    except MeasureError as error:
        raise CheckError(str(error)) from None
    values = held["out"][times >= SETTLE]
    if len(values) < UPDATES:
        raise CheckError(f"{len(values)} held samples after {SETTLE * 1e6:g} us, expected {UPDATES}")
    centred = values - np.mean(values)
    rms = float(np.sqrt(np.mean(centred ** 2)))
    correlation = float(np.corrcoef(centred[:-1], centred[1:])[0, 1])
    return rms, correlation, len(values), elapsed


def summary(ran, chosen_share, sizes, rms, correlation, count, figures, times, temp):
    # Take the error from the samples' own lag-1 correlation, not the recursion's pole,
    # because the held samples need not carry the state's correlation.
    error = relative_error(count, max(correlation, 0.0))
    lines = [f"Noise cross-check at {CORNER} ({temp:g} C), seed {SEED}, {tree_state()}",
             *[f"ran {line}" for line in ran],
             "",
             f"{len(sizes)} devices hold {100 * chosen_share:.1f}% of the output variance. S is sized at "
             f"{FREQUENCY / 1e6:g} MHz, where flicker % is the flicker share of each density.",
             f"{'device':12s} {'kind':8s} {'nodes':12s} {'S A^2/Hz':>10s} {'gm mS':>7s} {'gamma':>6s} "
             f"{'flicker %':>9s}"]
    for path, size in sizes.items():
        gm = f"{size['gm'] * 1e3:7.3f}" if size["gm"] else f"{'':7s}"
        gamma = f"{size['gamma']:6.3f}" if size["gamma"] else f"{'':6s}"
        lines.append(f"{path:12s} {size['kind']:8s} {'-'.join(size['nodes']):12s} {size['density']:10.3e} "
                     f"{gm} {gamma} {100 * size['flicker']:9.3f}")
    lines += ["",
              f"{'input-referred noise':44s} {'uV rms':>8s}",
              f"{f'seeded transient, {count} held samples':44s} {rms * 1e6:8.2f} +/- {error * rms * 1e6:.2f} "
              f"({100 * error:.1f}%)"]
    lines += [f"{name:44s} {value:8.2f}" for name, value in figures.items()]
    lines += [f"{'transient over the same devices estimate':44s} {rms * 1e6 / figures['estimate, same devices']:8.3f}",
              f"{'lag-1 correlation of the held samples':44s} {correlation:8.3f} (p = {FILTER_POLE:.3f})",
              "",
              "run times: " + ", ".join(f"{name} {seconds / 60:.1f} min" for name, seconds in times.items())]
    return lines


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    report(f"corner {CORNER}, seed {SEED}, work in {FOLDER.relative_to(ROOT)}")
    times = {}

    # Read the noise estimate
    noise_run, noise_init, times["signoff noise"] = signoff_run("noise")
    contrib = noise_run / "noise_contrib.txt"
    if not contrib.is_file():
        raise CheckError(f"{contrib} is missing")
    values, total = contributions(contrib.read_text())
    _, devices = breakdown(values)

    # Choose the largest devices
    chosen = choose(devices, total)
    outside = [path for path in chosen if not path.startswith(f"{OTA}.")]
    if outside:
        raise CheckError(f"chosen devices outside the OTA: {', '.join(outside)}")
    ota = ota_devices((noise_run / "cells.spice").read_text(), noise_run / "cells.spice")
    for path in chosen:
        name = path.split(".", 1)[1]
        if name not in ota or ota[name][0] == "other":
            raise CheckError(f"{path} is not a MOSFET or resistor of the ota subcircuit")
    chosen_variance = sum(devices[path] for path in chosen)
    white_variance = sum(value for (path, generator), value in values.items()
                         if path in chosen and not FLICKER.search(generator))
    report(f"chosen {', '.join(chosen)}: {100 * chosen_variance / total:.1f}% of the output variance")

    # Size each device's white current noise
    sizes, temp, times["probe"] = size_sources(noise_run, noise_init, chosen, ota)
    for path, size in sizes.items():
        report(f"{path}: S {size['density']:.3e} A^2/Hz" + (f", gamma {size['gamma']:.3f}" if size["gamma"] else ""))

    # Run the whole filter with seeded sources
    response_run, response_init, times["signoff response"] = signoff_run("response")
    report(f"seeded transient to {STOP * 1e6:g} us, one ngspice thread")
    rms, correlation, count, times["transient"] = seeded_transient(response_run, response_init, sizes)

    figures = {"estimate, same devices": referred_uv(chosen_variance),
               "estimate, same devices, white only": referred_uv(white_variance),
               "estimate, whole OTA part": referred_uv(total)}
    ran = [f"signoff sim {CONFIG} {bench} --corner {CORNER} --schematic -j 1" for bench in ("noise", "response")]
    ran += [f"ngspice -b on {(FOLDER / 'probe' / 'probe.sp').relative_to(ROOT)} at {FREQUENCY / 1e6:g} MHz",
            f"ngspice -b on {(FOLDER / 'transient' / 'transient.sp').relative_to(ROOT)} to {STOP * 1e6:g} us, "
            f"trrandom type 2 held over {STEP * 1e9:g} ns"]
    lines = summary(ran, chosen_variance / total, sizes, rms, correlation, count, figures, times, temp)
    (FOLDER / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    report(f"summary in {(FOLDER / 'summary.txt').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, MeasureError) as error:
        sys.exit(f"noise-check: {error}")
