#!/usr/bin/env python3
"""Rufion crossings runner"""

import argparse
import concurrent.futures
import datetime
import math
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

# Benches in order, with the points each run takes. {temp} is the crossing's temperature, given
# to thd so that the -40 C point of its fast-cold row is not run a second time at every crossing.
# Each start-up ramp is a run of its own, so that its row gets a verdict of its own.
BENCHES = [
    ("reference", []),
    ("stability", []),
    ("psrr", []),
    ("noise", []),
    ("startup", ["ramp=1u"]),
    ("startup", ["ramp=10u"]),
    ("startup", ["ramp=100u"]),
    ("ac", []),
    ("thd", ["temp={temp}"]),
    ("headroom", []),
]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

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


def fixed_points(points):
    """Points of a run that are the same at every crossing."""
    return [point for point in points if "{" not in point]


def run_name(bench, points):
    """Folder of a run, the bench with its fixed points (startup_ramp_1u)."""
    return "_".join([bench] + [point.replace("=", "_") for point in fixed_points(points)])


def run_label(bench, points):
    """Name of a run in the report, the bench with its fixed points (startup ramp=1u)."""
    return " ".join([bench] + fixed_points(points))


def chosen_benches(names):
    """Entries of BENCHES whose bench or run name is among names, all of them for None."""
    if names is None:
        return list(BENCHES)
    return [(bench, points) for bench, points in BENCHES
            if bench in names or run_name(bench, points) in names]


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


def point_values(text):
    """Names and values of points such as 'ramp=1u temp=-40.0', or None for a garbled one."""
    values = {}
    for item in text.split():
        name, _, value = item.partition("=")
        match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", value.lower())
        if not name or not match:
            return None
        try:
            values[name] = float(match[1]) * SUFFIXES.get(match[2], 1.0)
        except ValueError:
            return None
    return values


def same_point(printed, asked):
    """Whether the point that signoff prints is the one that the command asked for."""
    printed, asked = point_values(printed), point_values(" ".join(asked))
    if printed is None or asked is None or set(printed) != set(asked):
        return False
    return all(math.isclose(printed[name], asked[name], rel_tol=1e-9, abs_tol=1e-15)
               for name in asked)


def command_for(crossing, corner, bench, points, runs=RUNS):
    at = [point.format(temp=f"{corner['temp']:g}") for point in points]
    forced = FORCED_CODES.get(crossing)
    if forced is not None and bench not in UNFORCED_BENCHES:
        at.append(f"trim_force={forced}")
    command = ["signoff", "sim", "-j", "1", "--samples", "0",
               "--out", f"{runs}/{crossing}/{run_name(bench, points)}", CONFIG, bench,
               "--corner", crossing]
    for point in at:
        command += ["--at", point]
    return command


def asked_points(command):
    return [command[index + 1] for index, word in enumerate(command[:-1]) if word == "--at"]


def run_entry(entry):
    crossing, bench, points, command = entry
    name = run_name(bench, points)
    folder = command[command.index("--out") + 1]
    log = os.path.join(ROOT, f"{folder}.log")
    os.makedirs(os.path.dirname(log), exist_ok=True)
    report(f"start {name} at {crossing}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + output)
    report(f"done {name} at {crossing}, exit {result.returncode}")
    return parse_output(bench, crossing, output, result.returncode, asked_points(command))


def parse_output(bench, crossing, output, returncode, asked=()):
    """Figures, row verdicts and failures of one signoff sim run.

    Figures at the point that the command asked for go to figures, and those at a point that a row
    adds (the -40 C point of the ac bench, say) go to other_points under the printed point.
    """
    figures = {}
    other_points = {}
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
            if not all(items):
                failures.append(match["body"])
                continue
            at = match["at"].strip()
            found = figures if same_point(at, asked) else other_points.setdefault(at, {})
            found.update((item["name"], item["value"]) for item in items)

    # A run that printed one point only printed the asked one, however it wrote the values.
    if not figures and len(other_points) == 1:
        figures = other_points.popitem()[1]
    if not figures and not failures:
        failures.append(f"no figures printed, signoff exited with {returncode}")
    return {"figures": figures, "other_points": other_points, "verdicts": verdicts,
            "failures": failures, "returncode": returncode}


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


def row_matches(row, values):
    """Whether a row's own points (its at table) hold the printed point."""
    if "at" not in row or values is None:
        return False
    for name, allowed in row["at"].items():
        allowed = allowed if isinstance(allowed, list) else [allowed]
        wanted = [point_values(f"{name}={value}") for value in allowed]
        if name not in values or not any(
                point and math.isclose(point[name], values[name], rel_tol=1e-9, abs_tol=1e-15)
                for point in wanted):
            return False
    return True


def point_rows(bench, points, result, rows):
    """Label, figures and judging rows of every point of one run, the asked point first.

    A row whose at table holds a point that a row added goes with that point, and every other row
    with the asked point.
    """
    others = {at: point_values(at) for at in result["other_points"]}
    placed = []
    for label, at, figures in [(run_label(bench, points), None, result["figures"])] + [
            (f"{bench} {at}", at, figures) for at, figures in result["other_points"].items()]:
        judged = {}
        for name in figures:
            found = rows.get(f"{bench}.{name}", [])
            if at is None:
                found = [row for row in found
                         if not any(row_matches(row, values) for values in others.values())]
            else:
                found = [row for row in found if row_matches(row, others[at])]
            judged[name] = found
        placed.append((label, figures, judged))
    return placed


def crossing_table(bench_results, rows, forced):
    lines = ["| Bench | Figure | Value | Row | Limit | Result |",
             "|---|---|---|---|---|---|"]
    for bench, points, result in bench_results:
        for failure in result["failures"]:
            lines.append(f"| {run_label(bench, points)} | | | | | failed: {failure.replace('|', '/')} |")
        for label, figures, judged in point_rows(bench, points, result, rows):
            for name, value in figures.items():
                if not judged[name]:
                    lines.append(f"| {label} | {name} | {value} | | | |")
                for row in judged[name]:
                    lines.append(f"| {label} | {name} | {value} | {row['name']} | {limit_text(row)} | "
                                 f"{result_text(row, result, forced)} |")
    return lines


def counts(bench_results, rows, forced):
    """Rows met and missed, each counted once for each run, and runs that failed."""
    met = missed = failed = 0
    for bench, points, result in bench_results:
        failed += bool(result["failures"])
        judged = {row["name"]: row for _, _, found in point_rows(bench, points, result, rows)
                  for group in found.values() for row in group if not row.get("stretch")}
        for row in judged.values():
            text = result_text(row, result, forced)
            met += text == "met"
            missed += text == "missed"
    return met, missed, failed


def summary_text(results, rows):
    missed = failed = 0
    for crossing, result in results.items():
        _, crossing_missed, crossing_failed = counts(result["benches"], rows,
                                                     FORCED_CODES.get(crossing))
        missed += crossing_missed
        failed += crossing_failed
    runs = "no run failed" if not failed else f"{failed} runs failed"
    where = "the one crossing" if len(results) == 1 else f"the {len(results)} crossings"
    return f"{missed} rows missed over {where}, {runs}"


def write_report(path, invocation, started, state, corners, results, rows, runs=RUNS):
    lines = [
        "# Rufion crossings",
        "",
        "These are the figures of the whole IP at crossings of process, temperature, supply, R and C "
        "that the sign-off corners do not reach. As in CI, the three VDTAs and the mirror bank are "
        "simulated from their extracted layouts and the reference, buffer and top level from their "
        "schematics, while the headroom bench always judges the schematic. Each bench is judged "
        "against the rows of signoff/rufion.limits.toml and signoff/rufion.toml as signoff applies "
        "them, and a stretch row gates nothing. The start-up bench runs once for each supply ramp, "
        "named in the Bench column. A row that adds a point of its own also runs it at every "
        "crossing (the -40 C point of the ac bench, say), and its figures are listed under the bench "
        "with that point. A row's result is signoff's verdict over every point of its run. The "
        f"crossings are not part of CI. The corners are defined in {CONFIG}, and every run keeps its "
        f"deck and log in {runs}/CROSSING/RUN, where RUN is the bench with its ramp (startup_ramp_1u).",
        "",
        "| Run | |",
        "|---|---|",
        f"| command | `{invocation}` |",
        f"| date | {started} |",
        f"| result | {summary_text(results, rows)} |",
        f"| commit | {state} |",
        "",
        "| Crossing | Corner | Rows met | Rows missed | Runs failed |",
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the benches at the crossings.")
    parser.add_argument("--crossings", help="these crossings, with commas between them")
    parser.add_argument("--benches", help="these benches or runs (startup_ramp_1u), with commas "
                        "between them")
    parser.add_argument("--output", default=OUTPUT, help=f"report to write (default {OUTPUT})")
    parser.add_argument("--runs", default=RUNS, help=f"folder of the runs (default {RUNS})")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help=f"runs at once (default {PARALLEL})")
    args = parser.parse_args(argv)

    files = load_toml(CONFIG)
    corners = {corner["name"]: corner for corner in files[0][1].get("corner", [])}
    rows = read_rows(files)
    chosen = args.crossings.split(",") if args.crossings else list(corners)
    names = args.benches.split(",") if args.benches else None
    benches = chosen_benches(names)
    unknown = [name for name in chosen if name not in corners]
    unknown += [name for name in names or [] if not chosen_benches([name])]
    if unknown or not benches:
        print(f"crossings: unknown crossing or bench: {', '.join(unknown) or 'none chosen'}",
              file=sys.stderr)
        return 2

    invocation = " ".join(["python3", "scripts/crossings.py"] + (sys.argv[1:] if argv is None else argv))
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    state = git_state()
    entries = [(crossing, bench, points,
                command_for(crossing, corners[crossing], bench, points, args.runs))
               for crossing in chosen for bench, points in benches]
    report(f"{len(entries)} runs at {len(chosen)} crossings, {args.parallel} at once")

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.parallel) as pool:
        outcomes = list(pool.map(run_entry, entries))

    results = {}
    for (crossing, bench, points, command), outcome in zip(entries, outcomes):
        result = results.setdefault(crossing, {"benches": [], "commands": []})
        result["benches"].append((bench, points, outcome))
        result["commands"].append(" ".join(command))
    write_report(args.output, invocation, started, state, corners, results, rows, args.runs)
    report(f"wrote {args.output}")

    bad = 0
    for crossing, result in results.items():
        met, missed, failed = counts(result["benches"], rows, FORCED_CODES.get(crossing))
        bad += missed + failed
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
