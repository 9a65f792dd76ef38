#!/usr/bin/env python3
"""Rufion crossings runner"""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
import threading
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/rufion_crossings.toml"
OUTPUT = "doc/crossings.md"
RUNS = "build/crossings"
PARALLEL = 2
PRINT_LOCK = threading.Lock()

# Benches in order, with the points each one runs at. {temp} is the crossing's temperature, given
# to thd so that the -40 C point of its fast-cold row is not run a second time at every crossing.
BENCHES = [
    ("reference", []),
    ("stability", []),
    ("psrr", []),
    ("startup", ["ramp=10u"]),
    ("ac", []),
    ("thd", ["temp={temp}"]),
    ("headroom", []),
]

# The start-up bench runs codes 0 and 7 itself and has no trim search to force.
FORCED_CODES = {"tt_hot_code7": 7, "ss_hot_code7": 7, "ff_hot_code7": 7}
UNFORCED_BENCHES = {"startup"}

FIGURE_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?P<at>(?: \S+=\S+)*): (?P<body>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+?)(?: on the \S+)?: (?P<detail>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")


# Configuration

def load_toml(path, seen=None):
    """Return every table of path and of the files it includes, each with its file name."""
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    with open(os.path.join(ROOT, path), "rb") as handle:
        data = tomllib.load(handle)
    found = [(path, data)]
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        found.extend(load_toml(included, seen))
    return found


def read_rows(files):
    """Map each figure to the rows that judge it, mismatch rows left out."""
    rows = {}
    for path, data in files:
        for spec in data.get("spec", []):
            if "statistic" in spec or "samples" in spec:
                continue
            rows.setdefault(spec["figure"], []).append(dict(spec, file=path))
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def corner_text(corner, forced):
    parts = [f"Process {corner['process']}", f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        parts.append(f"R {corner['res']}, C {corner['cap']}")
    else:
        parts.append("R and C typical")
    if forced is not None:
        parts.append(f"trim code {forced} forced")
    return ", ".join(parts)


# Runs

def report(message):
    with PRINT_LOCK:
        print(f"crossings: {message}", flush=True)


def command_for(crossing, corner, bench, points):
    at = [point.format(temp=f"{corner['temp']:g}") for point in points]
    forced = FORCED_CODES.get(crossing)
    if forced is not None and bench not in UNFORCED_BENCHES:
        at.append(f"trim_force={forced}")
    command = ["signoff", "sim", "-j", "1", "--samples", "0",
               "--out", f"{RUNS}/{crossing}/{bench}", CONFIG, bench, "--corner", crossing]
    for point in at:
        command += ["--at", point]
    return command


def run_entry(entry):
    crossing, bench, command = entry
    log = os.path.join(ROOT, RUNS, crossing, f"{bench}.log")
    os.makedirs(os.path.dirname(log), exist_ok=True)
    report(f"start {bench} at {crossing}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + output)
    report(f"done {bench} at {crossing}, exit {result.returncode}")
    return parse_output(bench, crossing, output, result.returncode)


def parse_output(bench, crossing, output, returncode):
    """Figures, row verdicts and failures of one signoff sim run."""
    figures = {}
    verdicts = {}
    failures = []
    for line in output.splitlines():
        if line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            failures.append(line.strip())
            continue
        match = ROW_LINE.match(line)
        if match:
            verdicts[match["row"]] = (match["status"], match["detail"])
            continue
        match = FIGURE_LINE.match(line)
        if match and match["bench"] == bench and match["corner"] == crossing:
            items = [FIGURE.match(item) for item in match["body"].split(", ")]
            if all(items):
                figures.update((item["name"], item["value"]) for item in items)
            else:
                failures.append(match["body"])
    if not figures and not failures:
        failures.append(f"no figures printed, signoff exited with {returncode}")
    return {"figures": figures, "verdicts": verdicts, "failures": failures,
            "returncode": returncode}


# Report

def git_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def result_text(row, result, forced):
    if row["name"] == "trim_code" and forced is not None:
        return "not judged, code forced"
    verdict = result["verdicts"].get(row["name"])
    if verdict is None:
        return "not judged"
    status, detail = verdict
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "missed"
    return f"{status}: {detail}"


def crossing_table(bench_results, rows, forced):
    lines = ["| Bench | Figure | Value | Row | Limit | Result |",
             "|---|---|---|---|---|---|"]
    for bench, result in bench_results:
        for failure in result["failures"]:
            lines.append(f"| {bench} | | | | | failed: {failure.replace('|', '/')} |")
        for name, value in result["figures"].items():
            judged = rows.get(f"{bench}.{name}", [])
            if not judged:
                lines.append(f"| {bench} | {name} | {value} | | | |")
            for row in judged:
                lines.append(f"| {bench} | {name} | {value} | {row['name']} | {limit_text(row)} | "
                             f"{result_text(row, result, forced)} |")
    return lines


def counts(bench_results, rows, forced):
    met = missed = failed = 0
    for bench, result in bench_results:
        failed += bool(result["failures"])
        for name in result["figures"]:
            for row in rows.get(f"{bench}.{name}", []):
                if row.get("stretch"):
                    continue
                text = result_text(row, result, forced)
                met += text == "met"
                missed += text == "missed"
    return met, missed, failed


def write_report(path, invocation, started, state, corners, results, rows):
    lines = [
        "# Rufion crossings",
        "",
        "These are the schematic figures of the whole IP at crossings of process, temperature, supply, "
        "R and C that the sign-off corners do not reach. Each bench is judged against the rows of "
        "signoff/rufion.limits.toml and signoff/rufion.toml as signoff applies them, and a stretch row "
        "gates nothing. The crossings are not part of CI. The corners are defined in "
        f"{CONFIG}, and every run keeps its deck and log in {RUNS}/CROSSING/BENCH.",
        "",
        "| Run | |",
        "|---|---|",
        f"| command | `{invocation}` |",
        f"| date | {started} |",
        f"| commit | {state} |",
        "",
        "| Crossing | Corner | Rows met | Rows missed | Benches failed |",
        "|---|---|---|---|---|",
    ]
    for crossing, corner in corners.items():
        if crossing not in results:
            continue
        forced = FORCED_CODES.get(crossing)
        met, missed, failed = counts(results[crossing]["benches"], rows, forced)
        lines.append(f"| {crossing} | {corner_text(corner, forced)} | {met} | {missed} | {failed} |")
    for crossing, corner in corners.items():
        if crossing not in results:
            continue
        forced = FORCED_CODES.get(crossing)
        lines += ["", f"## {crossing}", "", f"{corner_text(corner, forced)}.", ""]
        lines += crossing_table(results[crossing]["benches"], rows, forced)
        lines += ["", "```"] + results[crossing]["commands"] + ["```"]
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Run the benches at the crossings.")
    parser.add_argument("--crossings", help="these crossings, with commas between them")
    parser.add_argument("--benches", help="these benches, with commas between them")
    parser.add_argument("--output", default=OUTPUT, help=f"report to write (default {OUTPUT})")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help=f"runs at once (default {PARALLEL})")
    args = parser.parse_args()

    files = load_toml(CONFIG)
    corners = {corner["name"]: corner for corner in files[0][1].get("corner", [])}
    rows = read_rows(files)
    chosen = args.crossings.split(",") if args.crossings else list(corners)
    benches = [(bench, points) for bench, points in BENCHES
               if not args.benches or bench in args.benches.split(",")]
    unknown = [name for name in chosen if name not in corners]
    unknown += [name for name in (args.benches or "").split(",")
                if name and name not in dict(BENCHES)]
    if unknown or not benches:
        print(f"crossings: unknown crossing or bench: {', '.join(unknown) or 'none chosen'}",
              file=sys.stderr)
        return 2

    invocation = " ".join(["python3", "scripts/crossings.py"] + sys.argv[1:])
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    state = git_state()
    entries = [(crossing, bench, command_for(crossing, corners[crossing], bench, points))
               for crossing in chosen for bench, points in benches]
    report(f"{len(entries)} runs at {len(chosen)} crossings, {args.parallel} at once")

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.parallel) as pool:
        outcomes = list(pool.map(run_entry, entries))

    results = {}
    for (crossing, bench, command), outcome in zip(entries, outcomes):
        result = results.setdefault(crossing, {"benches": [], "commands": []})
        result["benches"].append((bench, outcome))
        result["commands"].append(" ".join(command))
    write_report(args.output, invocation, started, state, corners, results, rows)
    report(f"wrote {args.output}")

    bad = 0
    for crossing, result in results.items():
        met, missed, failed = counts(result["benches"], rows, FORCED_CODES.get(crossing))
        bad += missed + failed
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
