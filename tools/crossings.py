"""Block benches at the crossings"""

import argparse
import concurrent.futures
import hashlib
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["switches", "clockgen", "bias", "trimdac", "stability", "headroom", "settling", "startup"]
SIGNOFF = "signoff/ullsift.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
SOURCES = ["spice/*.spice", "benches/*", "measure/*.py", "signoff/ullsift*.toml", "layout/*.py"]
COMMAND = "make crossings" if "MAKELEVEL" in os.environ else "python3 tools/crossings.py"

# A bench that hangs is ended after this long, and is recorded as failed.
# signoff ends a deck itself after its own minutes (30 unless set).
TIMEOUT_S = 60 * 60


def read_config(path):
    """A configuration with its includes merged in, as signoff reads it."""
    config = tomllib.loads((ROOT / path).read_text())
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = read_config(name)
        for key, value in other.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            else:
                config.setdefault(key, value)
    return config


def drift(config, signoff):
    """Differences between the crossing configuration and the sign-off one, for the benches run here."""
    found = []

    # compare the shared sections
    for key in ("models", "library", "spice", "cell"):
        if config.get(key) != signoff.get(key):
            found.append(f"[{key}] differs from {SIGNOFF}")

    # compare the benches
    theirs = {bench["name"]: bench for bench in signoff.get("bench", [])}
    ours = {bench["name"]: bench for bench in config.get("bench", [])}
    for name in BENCHES:
        if name not in ours:
            found.append(f"bench {name} is missing")
        elif name not in theirs:
            found.append(f"bench {name} is not in {SIGNOFF}")
        elif ours[name] != theirs[name]:
            found.append(f"bench {name} differs from {SIGNOFF}")

    # compare the rows, leaving out mismatch rows and rows held to other conditions
    theirs = {row["name"]: row for row in signoff.get("spec", [])
              if row["figure"].split(".")[0] in BENCHES and not row.get("samples") and not row.get("at")}
    ours = {row["name"]: row for row in config.get("spec", [])}
    keys = ("figure", "min", "max", "unit", "stretch")
    for name, row in theirs.items():
        if name not in ours:
            found.append(f"row {name} ({row['figure']}) is missing")
        elif any(row.get(key) != ours[name].get(key) for key in keys):
            found.append(f"row {name} differs from {SIGNOFF} in its figure, limits or unit")
    for name in ours:
        if name not in theirs:
            found.append(f"row {name} is not a row of {SIGNOFF}")
    return found


def run(bench, corner, config, expected):
    """One bench at one crossing, with its figures and row verdicts read from what signoff prints."""
    folder = OUT / f"{bench}_{corner}"
    argv = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    start = time.monotonic()
    result = {"bench": bench, "corner": corner, "folder": folder, "figures": {}, "rows": {}, "fault": ""}
    try:
        process = subprocess.Popen(argv, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
        try:
            text, _ = process.communicate(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            text, _ = process.communicate()
            result["fault"] = f"no result after {TIMEOUT_S // 60} minutes"
    except OSError as error:
        text, result["fault"] = "", f"signoff could not be started: {error}"
    result["seconds"] = time.monotonic() - start
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(" ".join(argv) + "\n" + text)

    # read the summary line and the row lines
    summary = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}\b[^:]*: (.*)$")
    for line in text.splitlines():
        if match := summary.match(line):
            # signoff lists 30 figures at most and counts the rest
            figures, more = match[1], 0
            if tail := re.search(r" and (\d+) more$", figures):
                figures, more = figures[:tail.start()], int(tail[1])
            words = figures.split(", ")
            if all(re.fullmatch(r"\w+=\S+", word) for word in words):
                result["figures"] = dict(word.split("=", 1) for word in words)
                result["unlisted"] = more
            else:
                result["fault"] = result["fault"] or match[1]
        elif match := re.match(r"^row (\S+), ([^:]+): (.*)$", line):
            status = match[2].replace(" on the schematic", "")
            value = re.match(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\b", match[3])
            result["rows"][match[1]] = {"status": status, "value": value[1] if value and status != "not measured" else "",
                                        "detail": match[3]}

    # a run with no verdict for every row failed
    unmeasured = [f"{name}: {row['detail']}" for name, row in result["rows"].items() if row["status"] not in ("met", "missed")]
    absent = [name for name in expected if name not in result["rows"]]
    if not result["fault"] and (unmeasured or absent):
        said = [line for line in text.splitlines() if line.strip()]
        result["fault"] = unmeasured[0] if unmeasured else f"signoff printed no row {', '.join(absent)} and ended with code {process.returncode}" + (f": {said[-1]}" if said else "")
    return result


def sources():
    """A digest of every file that the runs read, to catch edits made during a run."""
    return {str(path.relative_to(ROOT)): hashlib.sha1(path.read_bytes()).hexdigest()
            for pattern in SOURCES for path in sorted(ROOT.glob(pattern)) if path.is_file()}


def git(*argv):
    done = subprocess.run(["git", *argv], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def cell(result, row):
    if result["fault"]:
        return "failed"
    found = result["rows"].get(row)
    if not found:
        return "failed"
    return f"{found['value']} {found['status']}" if found["status"] == "met" else f"**{found['value']} missed**"


def passives(corner):
    if corner.get("res", "typ") == corner.get("cap", "typ"):
        return {"typ": "typical"}.get(corner.get("res", "typ"), corner.get("res"))
    return f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}"


def write(config_path, config, results, run_line, changed):
    corners = [corner["name"] for corner in config["corner"]]
    rows = config["spec"]
    by = {(result["bench"], result["corner"]): result for result in results}
    lines = [
        "# Crossings",
        "",
        f"This file is generated by `make crossings` (tools/crossings.py with {config_path}). "
        "To change it, edit the script or the configuration and run the target again.",
        "",
        "The locked corners pair slow transistors with high passives and fast ones with low. "
        "Here each block bench and the whole filter's settling and startup benches run once at the crossings, where supply, "
        "temperature and passives are set against those pairs, and at both process skews. "
        "Every run uses the netlists and the limits of the sign-off rows: the extracted leaves (core, network, bias and clock generator), and the schematics of the other blocks.",
        "",
        "The target runs two benches at a time and takes about 45 minutes. "
        "It ends with an error when a bench could not run, or when a source file changed during the run. "
        "A missed row is shown here and does not stop it.",
        "",
        "## Crossings",
        "",
        "| Crossing | Process | Supply | Temperature | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in config["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives(corner)} |")

    # rows against crossings
    lines += ["", "## Rows", "",
              "Each entry is the row's figure at that crossing and its verdict. "
              "A run that did not give every row of its bench a value is marked failed.", "",
              "| Row | Figure | Limit | " + " | ".join(corners) + " |",
              "|---|---|---|" + "---|" * len(corners)]
    for row in rows:
        bench = row["figure"].split(".")[0]
        limit = " to ".join(f"{row[key]:g}" for key in ("min", "max") if key in row)
        limit = (f"at least {row['min']:g}" if "max" not in row else f"at most {row['max']:g}" if "min" not in row
                 else limit) + f" {row.get('unit', '')}".rstrip()
        lines.append(f"| {row['name']} | {row['figure']} | {limit} | "
                     + " | ".join(cell(by[bench, corner], row["name"]) for corner in corners) + " |")

    # misses and failures
    missed = [(result, name, found) for result in results for name, found in result["rows"].items()
              if found["status"] == "missed" and not result["fault"]]
    failed = [result for result in results if result["fault"]]
    lines += ["", "## Misses and failures", ""]
    if not missed and not failed:
        lines.append("Every row is met at every crossing.")
    for result, name, found in missed:
        lines.append(f"- {name} at {result['corner']}: {found['detail']} (log in {result['folder']})")
    for result in failed:
        lines.append(f"- {result['bench']} at {result['corner']} failed: {result['fault']} (log in {result['folder']})")

    # every printed figure
    lines += ["", "## Printed figures", "",
              "These are the figures that each bench printed, as signoff summarises them (a range where a run printed "
              "a name more than once).", ""]
    for bench in BENCHES:
        names = list(dict.fromkeys(name for corner in corners for name in by[bench, corner]["figures"]))
        lines += [f"### {bench}", "", "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for name in names:
            lines.append(f"| {name} | " + " | ".join(by[bench, corner]["figures"].get(name, "") or "none" for corner in corners) + " |")
        if not names:
            lines.append("| (none) | " + " | ".join("failed" for _ in corners) + " |")
        if unlisted := max(by[bench, corner].get("unlisted", 0) for corner in corners):
            lines += ["", f"signoff listed 30 figures of this bench and left out {unlisted} more (see the logs)."]
        lines.append("")

    lines += ["## Run", "", run_line, ""]
    if changed:
        lines += [f"These files changed while the benches ran, so the table may mix two versions of the circuit: "
                  f"{', '.join(changed)}. Run `make crossings` again.", ""]
    (ROOT / DOC).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="benches run at once")
    args = parser.parse_args()

    # check the configuration against the sign-off one
    config = read_config(args.config)
    if problems := drift(config, read_config(SIGNOFF)):
        for problem in problems:
            print(f"crossings: {args.config}: {problem}", file=sys.stderr)
        print(f"crossings: bring {args.config} in line with {SIGNOFF} first", file=sys.stderr)
        return 1
    checked = subprocess.run(["signoff", "validate", args.config], cwd=ROOT, capture_output=True, text=True)
    if checked.returncode != 0:
        print(f"crossings: {args.config} is not valid:\n{checked.stdout}{checked.stderr}", file=sys.stderr)
        return 1

    # note the source before any run
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = [line for line in git("status", "--porcelain").splitlines() if not line.endswith(str(DOC))]
    run_line = f"Run by `{COMMAND}` on commit {commit}" + (", work tree with uncommitted changes." if changed else ".")

    before = sources()

    # run the slowest bench first, so that the two slots finish together
    shutil.rmtree(ROOT / OUT, ignore_errors=True)
    corners = [corner["name"] for corner in config["corner"]]
    order = sorted(BENCHES, key=lambda bench: bench not in ("settling", "startup"))
    jobs = [(bench, corner) for bench in order for corner in corners]
    print(f"crossings: {len(jobs)} runs, {args.jobs} at a time, into {OUT}/")
    results = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run, bench, corner, args.config,
                               [row["name"] for row in config["spec"] if row["figure"].split(".")[0] == bench])
                   for bench, corner in jobs]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results.append(result)
            verdict = "failed: " + result["fault"] if result["fault"] else ", ".join(
                f"{name} {found['status']}" for name, found in result["rows"].items())
            print(f"[{len(results)}/{len(jobs)}] {result['bench']} at {result['corner']} "
                  f"({result['seconds']:.0f} s): {verdict}", flush=True)

    after = sources()
    changed = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
    write(args.config, config, results, run_line, changed)
    failed = [result for result in results if result["fault"]]
    missed = sum(found["status"] == "missed" for result in results for found in result["rows"].values())
    print(f"crossings: wrote {DOC}; {missed} rows missed, {len(failed)} runs failed")
    if changed:
        print(f"crossings: {', '.join(changed)} changed during the run; run it again", file=sys.stderr)
    return 1 if failed or changed else 0


if __name__ == "__main__":
    sys.exit(main())
