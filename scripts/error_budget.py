#!/usr/bin/env python3
"""Rufion error budget of fc and Q"""

import argparse
import csv
import math
import os
import statistics
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from measure import InputError, read_scalars  # noqa: E402

RUNS = os.path.join(ROOT, "build", "budget")
OUTPUT = os.path.join(ROOT, "doc", "error_budget.md")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ss_hot_rc_low")
CROSSINGS = ("tt_rc_high", "tt_rc_low", "ss_rc_low", "ff_rc_high")
MISMATCH_CORNER = "tt"
MISMATCH_SAMPLES = 30
TARGETS = {"fc": 5.0, "q": 2.5}
LINES = ("trim", "drift", "extraction")
CODES = tuple(range(8))
TRIM_POINT = {"temp": 27.0, "vdd": 1.8}

# CI judges Q, and not fc, on two corners taken to -40 C as well, each by its own row.
FAST_COLD = ("ff_hot", (("temp", -40.0),))
SLOW_COLD = ("ss_hot_rc_low", (("temp", -40.0),))
COLD_POINTS = {"fast_cold": FAST_COLD, "slow_cold": SLOW_COLD}
COLD_ROWS = ("q_fast_cold", "q_slow_cold_rc_low")
POINTS = {
    "fc": [(corner, ()) for corner in CORNERS],
    "q": [(corner, ()) for corner in CORNERS] + list(COLD_POINTS.values()),
}

# values.csv rows that repeat a figure of the ac bench
CSV_ROWS = {"centre_frequency": "fc", "quality_factor": "q", "trim_code": "code",
            "q_fast_cold": "q", "q_slow_cold_rc_low": "q", "q_mismatch": None}
COUNTS = {4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight"}


class BudgetError(Exception):
    pass


def report(message):
    print(f"error_budget: {message}", flush=True)


# Budget arithmetic

def telescope(target, trim_point, schematic, extracted):
    """The three lines of one point, their sum and the deviation that CI sees."""
    lines = {"trim": trim_point - target,
             "drift": schematic - trim_point,
             "extraction": extracted - schematic}
    return lines, sum(lines.values()), extracted - target


def extremes(values):
    """Keys of the largest and the smallest value."""
    if len(values) < 2:
        raise BudgetError("a spread needs two points or more")
    high = max(values, key=lambda key: (values[key], str(key)))
    low = min(values, key=lambda key: (values[key], str(key)))
    return high, low


def spread_split(lines, deviations):
    """Split the worst-case spread of the deviations into the lines, between its two extreme points."""
    high, low = extremes(deviations)
    shares = {line: lines[high][line] - lines[low][line] for line in LINES}
    return high, low, shares, deviations[high] - deviations[low]


def beyond(inner, outer):
    """How far the outer values reach past the range of the inner ones."""
    return max(0.0, max(outer) - max(inner)) + max(0.0, min(inner) - min(outer))


def mismatch_statistics(values):
    if len(values) < 2:
        raise BudgetError("mismatch needs two samples or more")
    return statistics.fmean(values), statistics.stdev(values)


def pooled_sigma(groups):
    """Sigma within the groups, pooled over those with two values or more."""
    usable = [values for values in groups if len(values) > 1]
    freedom = sum(len(values) - 1 for values in usable)
    if not freedom:
        raise BudgetError("no group holds two samples")
    return math.sqrt(sum((len(values) - 1) * statistics.variance(values) for values in usable) / freedom)


def total_spread(corner_spread, sigma):
    """Corner spread with 3 sigma of mismatch at each end, in root sum."""
    return math.hypot(corner_spread, 6 * sigma)


def code_step(values, target):
    """The two codes whose fc straddles the target, and fc of the upper minus fc of the lower."""
    codes = sorted(values)
    if codes != list(CODES):
        raise BudgetError(f"codes {codes}, expected {CODES[0]} to {CODES[-1]}")
    steps = [values[code + 1] - values[code] for code in codes[:-1]]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise BudgetError("fc does not move one way with the code: "
                          + ", ".join(f"{code}: {values[code]:.4f}" for code in codes))
    for code in codes[:-1]:
        low, high = sorted((code, code + 1), key=lambda item: values[item])
        if values[low] < target <= values[high]:
            return low, high, values[high] - values[low]
    raise BudgetError(f"no code step straddles {target:g}, fc runs from "
                      f"{min(values.values()):.4f} to {max(values.values()):.4f}")


def widest_step(steps):
    """Corner of the largest code step, the name breaking a tie."""
    if not steps:
        raise BudgetError("no code steps")
    return max(steps, key=lambda corner: (steps[corner][2], corner))


def trim_total(band, drift_range, extraction_range, crossing_extra, within):
    """Trim band and the ranges of the other lines in worst case, then mismatch within one code in root sum."""
    worst = band + drift_range + extraction_range + crossing_extra
    return worst, total_spread(worst, within)


# Run folders

def parse_point(name, corner):
    """The --at values of a point folder or a values.csv place, or None for another corner."""
    if name == corner:
        return ()
    if not name.startswith(corner + "_"):
        return None

    # A name such as trim_force holds underscores, so every field up to the next number is its name.
    at, key = [], []
    for field in name[len(corner) + 1:].split("_"):
        try:
            value = float(field)
        except ValueError:
            key.append(field)
            continue
        if not key or not all(key) or not math.isfinite(value):
            return None
        at.append(("_".join(key), value))
        key = []
    if key or not at or len({name for name, _ in at}) != len(at):
        return None
    return tuple(sorted(at))


def positive(values, name, where):
    value = values.get(name)
    if value is None:
        raise BudgetError(f"{where}: no {name}")
    if not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{where}: {name} = {value} is not a positive figure")
    return value


def finite(values, name, where):
    value = values.get(name)
    if value is None:
        raise BudgetError(f"{where}: no {name}")
    if not math.isfinite(value):
        raise BudgetError(f"{where}: {name} = {value}")
    return value


def trim_code(values, where):
    code = values.get("trim_code")
    if code is None or code != int(code) or not 0 <= code <= 7:
        raise BudgetError(f"{where}: trim_code {code} is not a code from 0 to 7")
    return int(code)


def run_command(runs, name):
    """The signoff command of a run, from the first line of its log."""
    log = os.path.join(runs, f"{name}.log")
    if not os.path.isfile(log):
        raise BudgetError(f"{log}: run {name} was not made")
    with open(log) as handle:
        command = handle.readline().strip()
    if not command.startswith("signoff sim "):
        raise BudgetError(f"{log}: first line is not a signoff sim command")
    return command


def read_values_csv(run_dir):
    path = os.path.join(run_dir, "spec", "values.csv")
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: file not found")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        if set(row) != {"row", "where", "value", "unit", "netlist"}:
            raise BudgetError(f"{path}: unexpected columns {sorted(row)}")
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise BudgetError(f"{path}: not a number in row {row['row']}: {row['value']!r}")
    return rows


def point_folders(run_dir, bench, corner):
    """Map the --at values of every point folder of a bench at a corner to the folder."""
    folder = os.path.join(run_dir, "spec", bench)
    if not os.path.isdir(folder):
        raise BudgetError(f"{folder}: no runs of bench {bench}")
    found = {}
    for name in sorted(os.listdir(folder)):
        at = parse_point(name, corner)
        if at is not None:
            found[at] = os.path.join(folder, name)
    if not found:
        raise BudgetError(f"{folder}: no point at {corner}")
    return found


def scalars(path):
    try:
        return read_scalars(path)
    except InputError as error:
        raise BudgetError(str(error))


def read_ac_point(folder, where):
    post = scalars(os.path.join(folder, "post.log"))
    run = scalars(os.path.join(folder, "run.log"))
    return {"fc": positive(post, "fc_mhz", where), "q": positive(post, "q", where),
            "code": trim_code(run, where)}


def check_against_csv(rows, corner, at, point, where):
    """Every row that values.csv holds at the point must repeat the bench's own figure."""
    for row in rows:
        if parse_point(row["where"].replace(" ", "_").replace("=", "_"), corner) != at:
            continue
        if row["row"] not in CSV_ROWS:
            raise BudgetError(f"{where}: values.csv row {row['row']} is not an ac figure")
        key = CSV_ROWS[row["row"]]
        if key and not math.isclose(row["value"], point[key], rel_tol=1e-4, abs_tol=1e-9):
            raise BudgetError(f"{where}: values.csv {row['row']} = {row['value']} "
                              f"against {point[key]} in the run")


def read_ac(runs, name, corner, at_list):
    """fc, Q and trim code of an ac run at each point asked for."""
    command = run_command(runs, name)
    run_dir = os.path.join(runs, name)
    rows = read_values_csv(run_dir)
    folders = point_folders(run_dir, "ac", corner)
    points = {}
    for at in at_list:
        where = f"{name} {corner} {at}"
        if at not in folders:
            raise BudgetError(f"{run_dir}: no ac point at {corner} {at}, found {sorted(folders)}")
        point = read_ac_point(folders[at], where)
        check_against_csv(rows, corner, at, point, where)
        points[at] = point
    return command, points


def only_point(runs, name, corner, bench):
    """The single point of a run made with --at, whatever its folder is called."""
    folders = point_folders(os.path.join(runs, name), bench, corner)
    if len(folders) != 1:
        raise BudgetError(f"{name}: {len(folders)} points at {corner}, expected one")
    return next(iter(folders))


def read_codes(runs, name, corner):
    """fc, Q and code of every forced code at the trim point, keyed by code."""
    command = run_command(runs, name)
    run_dir = os.path.join(runs, name)
    rows = read_values_csv(run_dir)
    found = {}
    for at, folder in point_folders(run_dir, "ac", corner).items():
        keys = dict(at)
        where = f"{name} {corner} {at}"
        if set(keys) != set(TRIM_POINT) | {"trim_force"} or any(
                not math.isclose(keys[key], value) for key, value in TRIM_POINT.items()):
            raise BudgetError(f"{where}: not a forced code at 27 C and 1.80 V")
        point = read_ac_point(folder, where)
        if point["code"] != keys["trim_force"]:
            raise BudgetError(f"{where}: trim_code {point['code']} against the forced code")
        check_against_csv(rows, corner, at, point, where)
        found[point["code"]] = point
    missing = [code for code in CODES if code not in found]
    if missing:
        raise BudgetError(f"{name}: no run of code {', '.join(str(code) for code in missing)}")
    return command, found


def read_phase(runs, name, corner, at=()):
    command = run_command(runs, name)
    folders = point_folders(os.path.join(runs, name), "model_phase", corner)
    if at not in folders:
        raise BudgetError(f"{name}: no model_phase point at {point_label(corner, at)}, "
                          f"found {sorted(folders)}")
    values = scalars(os.path.join(folders[at], "command.log"))
    where = f"{name} {point_label(corner, at)}"
    figures = {key: positive(values, key, where)
               for key in ("transistor_fc_mhz", "transistor_q", "fc_mhz", "q",
                           "no_phase_fc_mhz", "no_phase_q", "ideal_fc_mhz", "ideal_q")}
    figures.update({key: finite(values, key, where)
                    for key in ("phase_fc_pct", "phase_q_pct", "residual_fc_pct", "residual_q_pct")})
    figures["code"] = trim_code(values, where)
    return command, figures


def read_mismatch(runs, name, corner):
    command = run_command(runs, name)
    run_dir = os.path.join(runs, name)
    rows = read_values_csv(run_dir)
    folders = point_folders(run_dir, "ac", corner)
    samples = {}
    for at, folder in folders.items():
        keys = dict(at)
        if set(keys) != {"sample"}:
            continue
        samples[int(keys["sample"])] = read_ac_point(folder, f"{name} sample {int(keys['sample'])}")
    if sorted(samples) != list(range(1, MISMATCH_SAMPLES + 1)):
        raise BudgetError(f"{name}: samples {sorted(samples)}, expected 1 to {MISMATCH_SAMPLES}")
    judged = [row["value"] for row in rows if row["row"] == "q_mismatch"]
    if len(judged) != 1:
        raise BudgetError(f"{name}: {len(judged)} q_mismatch rows in values.csv, expected one")
    return command, [samples[number] for number in sorted(samples)], judged[0]


def read_commit(runs):
    path = os.path.join(runs, "commit.txt")
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: file not found")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        raise BudgetError(f"{path}: empty")
    if len(lines) == 1:
        return lines[0]
    changed = ", ".join(line.split()[-1] for line in lines[1:])
    return f"{lines[0]} with uncommitted changes in {changed}"


def command_form(commands, names):
    """One command with C in place of the corner, which every run must follow."""
    forms = set()
    for command, name in zip(commands, names):
        if f" --corner {name} " not in command or not command.endswith(f"_{name}"):
            raise BudgetError(f"{command!r} is not a run at {name}")
        forms.add(command.replace(f" --corner {name} ", " --corner C ")[:-len(name)] + "C")
    if len(forms) != 1:
        raise BudgetError(f"runs differ in more than their corner: {sorted(forms)}")
    return forms.pop()


# Reading every run

def point_label(corner, at):
    if not at:
        return corner
    return corner + " at " + ", ".join(f"{value:g} C" if key == "temp" else f"{key}={value:g}"
                                       for key, value in at)


def read_runs(runs):
    report(f"reading the runs in {runs}")
    commands = {kind: [] for kind in ("ac", "schematic", "trim_point", "phase", "codes", "crossing")}
    data = {"commit": read_commit(runs), "points": {}, "phase": {}, "codes": {}, "crossings": {}}
    judged = {corner: [()] for corner in CORNERS}
    for corner, at in COLD_POINTS.values():
        judged[corner].append(at)

    for corner in CORNERS:
        command, extracted = read_ac(runs, f"ac_{corner}", corner, judged[corner])
        commands["ac"].append(command)
        command, schematic = read_ac(runs, f"schematic_{corner}", corner, judged[corner])
        commands["schematic"].append(command)
        name = f"trim_point_{corner}"
        at = only_point(runs, name, corner, "ac")
        if dict(at) != {"temp": 27.0, "vdd": 1.8}:
            raise BudgetError(f"{name}: point {at} is not 27 C and 1.80 V")
        command, trim_point = read_ac(runs, name, corner, [at])
        commands["trim_point"].append(command)
        for point in judged[corner]:
            data["points"][(corner, point)] = {"extracted": extracted[point],
                                               "schematic": schematic[point],
                                               "trim_point": trim_point[at]}
        command, data["phase"][(corner, ())] = read_phase(runs, f"phase_{corner}", corner)
        commands["phase"].append(command)
        command, data["codes"][corner] = read_codes(runs, f"codes_{corner}", corner)
        commands["codes"].append(command)
        report(f"read {corner}")

    cold_commands = {}
    for kind, point in COLD_POINTS.items():
        cold_commands[kind], data["phase"][point] = read_phase(runs, f"phase_{kind}", *point)
        report(f"read the model at {point_label(*point)}")

    for crossing in CROSSINGS:
        command, points = read_ac(runs, f"crossing_{crossing}", crossing, [()])
        data["crossings"][crossing] = points[()]
        commands["crossing"].append(command)
    report("read the crossings")

    command, data["samples"], data["q_mismatch"] = read_mismatch(
        runs, f"mismatch_{MISMATCH_CORNER}", MISMATCH_CORNER)
    report(f"read {len(data['samples'])} mismatch samples")

    data["forms"] = {kind: command_form(found, CROSSINGS if kind == "crossing" else CORNERS)
                     for kind, found in commands.items()}
    data["forms"]["mismatch"] = command
    data["forms"].update({f"phase_{kind}": command for kind, command in cold_commands.items()})
    return data


# Budget

def budget(data):
    result = {}
    for figure, points in POINTS.items():
        target = TARGETS[figure]
        lines, sums, deviations = {}, {}, {}
        for point in points:
            runs = data["points"][point]
            lines[point], sums[point], deviations[point] = telescope(
                target, runs["trim_point"][figure], runs["schematic"][figure], runs["extracted"][figure])
        high, low, shares, spread = spread_split(lines, deviations)
        line_ranges = {}
        for line in LINES:
            values = {point: lines[point][line] for point in points}
            top, bottom = extremes(values)
            line_ranges[line] = values[top] - values[bottom]

        ci_values = [data["points"][point]["extracted"][figure] for point in points]
        crossing_values = [data["crossings"][crossing][figure] for crossing in CROSSINGS]
        sample_values = [sample[figure] for sample in data["samples"]]
        mean, sigma = mismatch_statistics(sample_values)
        codes = sorted({sample["code"] for sample in data["samples"]})
        groups = {code: [sample[figure] for sample in data["samples"] if sample["code"] == code]
                  for code in codes}
        within = pooled_sigma(groups.values())
        crossing_extra = beyond(ci_values, crossing_values)
        everything = ci_values + crossing_values + sample_values
        result[figure] = {
            "target": target, "lines": lines, "sums": sums, "deviations": deviations,
            "high": high, "low": low, "shares": shares, "spread": spread, "line_ranges": line_ranges,
            "crossing_extra": crossing_extra, "mean": mean, "sigma": sigma, "within": within,
            "groups": {code: (len(values), statistics.fmean(values), min(values), max(values))
                       for code, values in groups.items()},
            "total": total_spread(spread + crossing_extra, sigma),
            "total_within": total_spread(spread + crossing_extra, within),
            "measured": max(everything) - min(everything),
            "measured_range": (min(everything), max(everything)),
        }
    q = result["q"]
    q["signoff_agrees"] = math.isclose(q["sigma"] / q["mean"], data["q_mismatch"], rel_tol=1e-3)

    fc = result["fc"]
    fc["steps"] = {corner: code_step({code: point["fc"] for code, point in data["codes"][corner].items()},
                                     fc["target"])
                   for corner in CORNERS}
    fc["widest"] = widest_step(fc["steps"])
    fc["band"] = fc["steps"][fc["widest"]][2]
    fc["trim_worst"], fc["trim_total"] = trim_total(
        fc["band"], fc["line_ranges"]["drift"], fc["line_ranges"]["extraction"], fc["crossing_extra"],
        fc["within"])
    return result


# Document

def number(value, digits=4):
    text = f"{value:+.{digits}f}"
    return text[1:] if float(text) == 0 else text


def plain(value, digits=4):
    return f"{value:.{digits}f}"


def count(items):
    return COUNTS.get(len(items), str(len(items)))


def line_table(data, figure, result, unit):
    head = [point_label(*point) for point in POINTS[figure]]
    rows = [("Trim point on the schematic, minus the design value", "trim"),
            ("Temperature and supply after trimming, schematic", "drift"),
            ("Extraction of the VDTAs and mirror bank", "extraction")]
    out = [f"| Line{unit} | " + " | ".join(head) + " |", "|---" * (len(head) + 1) + "|"]
    for text, line in rows:
        out.append(f"| {text} | " + " | ".join(number(result["lines"][point][line])
                                                for point in POINTS[figure]) + " |")
    out.append("| Sum of the lines | " + " | ".join(number(result["sums"][point])
                                                  for point in POINTS[figure]) + " |")
    out.append("| Deviation on the extracted core (run 1) | " + " | ".join(
        number(result["deviations"][point]) for point in POINTS[figure]) + " |")
    out.append("| Value on the extracted core (run 1) | " + " | ".join(
        plain(data["points"][point]["extracted"][figure]) for point in POINTS[figure]) + " |")
    out.append("| Trim code, schematic and extracted | " + " | ".join(
        f"{data['points'][point]['schematic']['code']}, {data['points'][point]['extracted']['code']}"
        for point in POINTS[figure]) + " |")
    return out


def split_table(result, unit):
    high, low = (point_label(*result[key]) for key in ("high", "low"))
    out = [f"| Line | Share of the spread, {high} minus {low}{unit} | Own range over the points{unit} |",
           "|---|---|---|"]
    names = {"trim": "Trim point", "drift": "Temperature and supply", "extraction": "Extraction"}
    for line in LINES:
        out.append(f"| {names[line]} | {number(result['shares'][line])} | {plain(result['line_ranges'][line])} |")
    out.append(f"| Sum | {plain(sum(result['shares'].values()))} | "
               f"{plain(sum(result['line_ranges'].values()))} |")
    out.append(f"| Worst-case spread on the extracted core (run 1) | {plain(result['spread'])} | |")
    return out


def outside_samples(data, figure):
    """Samples outside the range of the CI points, and that range."""
    ci_values = [data["points"][point]["extracted"][figure] for point in POINTS[figure]]
    outside = [sample for sample in data["samples"]
               if not min(ci_values) <= sample[figure] <= max(ci_values)]
    return outside, (min(ci_values), max(ci_values))


def outside_text(data, results, figure, unit):
    outside, (low, high) = outside_samples(data, figure)
    if not outside:
        return ""
    values = [sample[figure] for sample in outside]
    text = (f" {len(outside)} of the {len(data['samples'])} samples lie outside the range of the CI "
            f"points ({low:.4f} to {high:.4f}{unit}), at {min(values):.4f} to {max(values):.4f}{unit}.")
    trimmed = data["points"][(MISMATCH_CORNER, ())]["extracted"]["code"]
    moved = sorted({sample["code"] for sample in outside})
    if trimmed in moved:
        return text
    text += (f" They are samples on code {', '.join(str(code) for code in moved)} instead of the code "
             f"{trimmed} that {MISMATCH_CORNER} trims to without mismatch")
    if figure != "fc":
        return text + "."
    straddling = set(results["fc"]["steps"][MISMATCH_CORNER][:2])
    if set(moved) | {trimmed} <= straddling:
        return text + ", and the trim band holds that code step."
    return text + f", outside the code step that straddles {results['fc']['target']:g} MHz at {MISMATCH_CORNER}."


def fc_closure(data, results):
    fc = results["fc"]
    low_code, high_code, _ = fc["steps"][fc["widest"]]
    spare = fc["trim_total"] - fc["measured"]
    text = (f"fc {'closes' if spare >= 0 else 'does not close'}. With the trim band in place of the "
            f"nominal parts' trim-point line, the total is {fc['trim_total']:.4f} MHz against the measured "
            f"{fc['measured']:.4f} MHz, "
            + (f"with {spare:.4f} MHz to spare." if spare >= 0 else f"{-spare:.4f} MHz short.")
            + f" The band is the step of {fc['band']:.4f} MHz between codes {low_code} and {high_code} at "
            f"{fc['widest']}. The band, the ranges of temperature and supply "
            f"({fc['line_ranges']['drift']:.4f} MHz) and of extraction ({fc['line_ranges']['extraction']:.4f} "
            f"MHz) and the crossings outside ({fc['crossing_extra']:.4f} MHz) add up to a worst case of "
            f"{fc['trim_worst']:.4f} MHz, to which 2 x 3 sigma within one code ({6 * fc['within']:.4f} MHz) "
            "is added in root sum. The total is a bound. Only parts at opposite edges of their code steps "
            "at two corners, with temperature, supply and extraction at their extremes at the same two "
            "corners, would reach it.")
    if fc["widest"] != MISMATCH_CORNER:
        text += (f" The band comes from {fc['widest']}, where no run of this page moves a trimmed part "
                 f"across its code step, because mismatch is drawn at {MISMATCH_CORNER} only. At "
                 f"{MISMATCH_CORNER} the step is {fc['steps'][MISMATCH_CORNER][2]:.4f} MHz.")
    gap = fc["measured"] - fc["total_within"]
    if gap > 0:
        text += (f" With the nominal parts' trim-point line in place of the band, the total would be "
                 f"{fc['total_within']:.4f} MHz, {gap:.4f} MHz short.")
    return text + outside_text(data, results, "fc", " MHz")


def q_closure(data, results):
    q = results["q"]
    if len(q["groups"]) > 1 and q["sigma"] > 1.5 * q["within"]:
        total, sigma, kind = q["total_within"], q["within"], "within one code"
    else:
        total, sigma, kind = q["total"], q["sigma"], "over all samples"
    spare = total - q["measured"]
    if spare >= 0:
        text = (f"Q closes. The total of {total:.4f}, with the sigma {kind} ({sigma:.4f}), covers the "
                f"{q['measured']:.4f} that the runs measure, with {spare:.4f} to spare, because the "
                "mismatch samples are drawn at tt only and never at the extreme points.")
    else:
        text = (f"Q does not close. The total of {total:.4f}, with the sigma {kind} ({sigma:.4f}), falls "
                f"{-spare:.4f} short of the {q['measured']:.4f} that the runs measure.")
    return text + outside_text(data, results, "q", "")


def open_items(data, results):
    """Plain sentences for every line that does not close, and for those that close only as a bound."""
    notes = []
    tt = data["points"][("tt", ())]
    for figure, name in (("fc", "fc"), ("q", "Q")):
        drift = tt["schematic"][figure] - tt["trim_point"][figure]
        if drift != 0:
            notes.append(f"At tt the schematic {name} differs from the trim point by {drift:+.4f}, "
                         "although both runs are at 27 C and 1.80 V.")
    for point, runs in data["points"].items():
        if runs["schematic"]["code"] != runs["extracted"]["code"]:
            notes.append(f"At {point_label(*point)} the trim search chose code "
                         f"{runs['schematic']['code']} on the schematic and {runs['extracted']['code']} "
                         "on the extracted core, so the extraction line holds a code step.")
    for corner in CORNERS:
        trim_point = data["points"][(corner, ())]["trim_point"]
        low_code, high_code, _ = results["fc"]["steps"][corner]
        if trim_point["code"] not in (low_code, high_code):
            notes.append(f"At {corner} the trim search chose code {trim_point['code']}, outside the step "
                         f"between codes {low_code} and {high_code} that straddles 5 MHz in run 7.")
        forced = data["codes"][corner][trim_point["code"]]
        if not math.isclose(forced["fc"], trim_point["fc"], rel_tol=2e-4):
            notes.append(f"At {corner} code {trim_point['code']} gives {forced['fc']:.4f} MHz when forced "
                         f"(run 7) and {trim_point['fc']:.4f} MHz after the search (run 3).")
    for point, phase in data["phase"].items():
        extracted = data["points"][point]["extracted"]
        if phase["code"] != extracted["code"]:
            notes.append(f"At {point_label(*point)} the model run trimmed to code {phase['code']}, "
                         f"against {extracted['code']} in run 1.")
        for figure, key in (("fc", "transistor_fc_mhz"), ("q", "transistor_q")):
            if not math.isclose(phase[key], extracted[figure], rel_tol=2e-4):
                notes.append(f"At {point_label(*point)} the transistor figure {key} of run 4 reads "
                             f"{phase[key]:.5g} against {extracted[figure]:.5g} in run 1.")

    errors = {figure: max((abs(item[model] - item[transistor]) / item[transistor] * 100, point_label(*point))
                          for point, item in data["phase"].items())
              for figure, model, transistor in (("fc", "fc_mhz", "transistor_fc_mhz"),
                                                ("q", "q", "transistor_q"))}
    notes.append(f"The excess-phase figures rest on the model, which misses the transistors by up to "
                 f"{errors['fc'][0]:.2f} % in fc (at {errors['fc'][1]}) and {errors['q'][0]:.2f} % in Q "
                 f"(at {errors['q'][1]}).")
    if not results["q"]["signoff_agrees"]:
        notes.append(f"Sigma over mean of Q from the samples is {results['q']['sigma'] / results['q']['mean']:.5f}, "
                     f"against {data['q_mismatch']:.5f} from signoff.")
    notes.append(fc_closure(data, results))
    notes.append(q_closure(data, results))
    return notes


def mismatch_text(data, results):
    groups = results["fc"]["groups"]
    if len(groups) != 2:
        return []
    (low_code, low), (high_code, high) = sorted(groups.items())
    target = results["fc"]["target"]
    trimmed = data["points"][(MISMATCH_CORNER, ())]["extracted"]["code"]
    moved = sum(count for code, (count, *_) in groups.items() if code != trimmed)
    return [f"On code {low_code} the samples peak {target - low[1]:.3f} MHz below {target:g} MHz on "
            f"average, and on code {high_code} {high[1] - target:.3f} MHz above it. Without mismatch, "
            f"{MISMATCH_CORNER} trims to code {trimmed}, near the middle of a code step, so mismatch sends "
            f"{moved} of the {high[0] + low[0]} samples to the other code. fc then takes two values about "
            "a code step apart, and its sigma over all samples measures that step rather than a spread "
            "about one value. The fc budget therefore takes the sigma within one code and holds the code "
            "step in the trim band.", ""]


def codes_table(data, results):
    fc = results["fc"]
    out = ["| Code | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for code in CODES:
        out.append(f"| {code} | " + " | ".join(plain(data["codes"][corner][code]["fc"]) for corner in CORNERS)
                   + " |")
    out.append("| Codes that straddle 5 MHz | " + " | ".join(
        f"{fc['steps'][corner][0]}, {fc['steps'][corner][1]}" for corner in CORNERS) + " |")
    out.append("| Code step S (MHz) | " + " | ".join(plain(fc["steps"][corner][2]) for corner in CORNERS)
               + " |")
    out.append("| Code chosen by the trim search (run 3) | " + " | ".join(
        str(data["points"][(corner, ())]["trim_point"]["code"]) for corner in CORNERS) + " |")
    return out


def q_code_shift(data, results):
    """Largest change of Q at the trim point across the code step that straddles 5 MHz."""
    shifts = {corner: abs(data["codes"][corner][results["fc"]["steps"][corner][1]]["q"]
                          - data["codes"][corner][results["fc"]["steps"][corner][0]]["q"])
              for corner in CORNERS}
    corner = max(shifts, key=lambda name: (shifts[name], name))
    return corner, shifts[corner]


def method_section(commit):
    return [
        "# Rufion error budget of fc and Q",
        "",
        "This page is generated by scripts/error_budget.py, which `make error-budget` runs after it has "
        f"made the runs listed under Runs in build/budget/, all on commit {commit}. Edit the script "
        "rather than this page.",
        "",
        "Rufion is trimmed at 27 C and 1.80 V, where the trim search picks the 3-bit code whose peak "
        "lies nearest 5 MHz on the corner's own process, R and C. Its loaded Q is designed at 2.5 and "
        "is not trimmed. Away from the trim point, temperature, supply, the layout and mismatch move "
        "both figures. This page splits their spread over the CI corners into these causes. Every "
        "figure is a transistor-level ngspice simulation unless it is marked as the model's.",
        "",
        "## Method",
        "",
        "For each point that CI judges, the deviation of fc from 5 MHz is split into three lines that "
        "telescope, so they add up exactly to the deviation on the extracted core.",
        "",
        "- Trim point. fc on the schematic at 27 C and 1.80 V on the trimmed code (run 3), minus 5 MHz. "
        "This is where the nominal part of the corner lands within its code step.",
        "- Temperature and supply. fc on the schematic at the corner (run 2), minus run 3.",
        "- Extraction. fc with the extracted VDTAs and mirror bank at the corner (run 1), minus run 2.",
        "",
        "Q is split the same way against 2.5. Its first line is the schematic's offset from 2.5 at the "
        f"trim point, because the trim sets fc only. CI judges fc at the {count(CORNERS)} corners and Q "
        f"also at {' and '.join(corner for corner, _ in COLD_POINTS.values())} taken to -40 C (rows "
        f"{' and '.join(COLD_ROWS)}), so the Q tables hold {count(POINTS['q'])} points. Run 1 is the CI "
        "configuration and bench at the CI corners, so its figures are those that CI measures on the "
        "same commit. At tt, runs 2 and 3 are at the same temperature and supply, so the temperature "
        "line must read zero there.",
        "",
        "The worst-case spread is the largest deviation minus the smallest over the points. The share "
        "of each line is its value at the highest point minus its value at the lowest, so the shares "
        "add up exactly. Each line's own range over the points is given beside its share. The sum of "
        "those ranges is a worst-case bound, which is reached only if every line peaks at the same "
        "two points.",
        "",
        "The trim-point line of a nominal part says only where that part happened to land. Run 7 forces "
        "every code at the trim point on the schematic, and the code step S of a corner is fc of the "
        "first code above 5 MHz minus fc of the last code below it. A trimmed part can sit anywhere "
        "within about S/2 either side of 5 MHz at the trim point, whatever its mismatch, because "
        "mismatch that moves its peak past the middle of the step makes the search pick the next code. "
        "The fc total therefore takes the trim band S, the largest over the corners, in place of the "
        "trim-point line, and adds the own ranges of the temperature and supply line and of the "
        "extraction line and the crossings outside the CI points, all in worst case. Mismatch within "
        "one code is then added in root sum as 2 x 3 sigma. The tables of the nominal parts below "
        "keep their exact lines.",
        "",
        "The excess phase of the units (run 4, from the model) is already inside the three lines and "
        "is not added again. The R and C crossings (run 5) add only what lies outside the range of the "
        "CI points. For Q, mismatch (run 6) can move each end of the range by 3 sigma, so 2 x 3 sigma "
        "is added in root sum to the spread of the CI points and crossings to give the total spread. "
        "Each total is compared with the range of every figure of runs 1, 5 and 6 together.",
        "",
    ]


def spread_section(title, name, data, figure, result, unit):
    """Lines of a figure at every point, then the split of its worst-case spread."""
    out = [f"## {title}", ""]
    out += line_table(data, figure, result, unit)
    out += ["", f"The worst-case spread of {name} lies between "
            f"{point_label(*result['high'])} and {point_label(*result['low'])}, and splits as follows.",
            ""]
    out += split_table(result, unit)
    return out


def trim_section(data, results):
    fc = results["fc"]
    low_code, high_code, _ = fc["steps"][fc["widest"]]
    out = ["", "## Trim resolution", "",
           "Run 7 forces each code on the schematic at 27 C and 1.80 V, on the corner's process, R "
           "and C. The table gives fc in MHz.", ""]
    out += codes_table(data, results)
    out += ["", f"The widest step that straddles 5 MHz is {fc['band']:.4f} MHz, between codes {low_code} "
            f"and {high_code} at {fc['widest']}, and it is the trim band of the fc total.", ""]
    return out


def q_shift_text(data, results):
    shift_corner, shift = q_code_shift(data, results)
    return ["", f"The code step that straddles 5 MHz moves Q by at most {shift:.4f} at the trim point "
            f"(at {shift_corner}, run 7). The sigma of Q over all mismatch samples holds that shift for the "
            "samples that change code.", ""]


def phase_section(data):
    """Excess phase of the units and the residual against ideal units, both from the model."""
    phase = data["phase"]
    points = POINTS["q"]
    out = ["## Excess phase", "",
           "The Verilog-A model (run 4) takes its units from a characterisation of the extracted VDTAs "
           "and mirror bank at each point, with the leads, passives and buffer from the kit. Its filter "
           "is simulated once with the units' poles and once with every pole moved far above the band. "
           "The Q leads stay in both, so the difference is what the units' own lag adds to Q and fc on "
           "top of the leads, which were sized with that lag present. These figures come from the "
           "model, and its agreement with the transistors of the same run is given beside them.", "",
           "| Point | fc shift from excess phase (%) | Q shift from excess phase (%) | "
           "Q without excess phase | Model fc against transistors (%) | Model Q against transistors (%) |",
           "|---|---|---|---|---|---|"]
    for point in points:
        item = phase[point]
        fc_error = (item["fc_mhz"] - item["transistor_fc_mhz"]) / item["transistor_fc_mhz"] * 100
        q_error = (item["q"] - item["transistor_q"]) / item["transistor_q"] * 100
        out.append(f"| {point_label(*point)} | {item['phase_fc_pct']:+.2f} | {item['phase_q_pct']:+.2f} | "
                   f"{item['no_phase_q']:.4f} | {fc_error:+.2f} | {q_error:+.2f} |")

    # span the Q shift over the points
    q_shift = {point_label(*point): phase[point]["phase_q_pct"] for point in points}
    top, bottom = extremes(q_shift)
    out += ["", f"The excess phase raises Q by {q_shift[bottom]:.1f} % at {bottom} to "
            f"{q_shift[top]:.1f} % at {top}. That difference of {q_shift[top] - q_shift[bottom]:.1f} % "
            "of Q is part of the three lines above.", ""]

    # compare with ideal units
    out += ["A third simulation also shorts the Q leads, which gives the filter that ideal units would "
            "make. The residual is the model, with its excess phase and leads, against that ideal filter, "
            "so it is the net of the units' lag and of the leads that were sized against it.", "",
            "| Point | Ideal fc (MHz) | Ideal Q | Residual in fc (%) | Residual in Q (%) |",
            "|---|---|---|---|---|"]
    for point in points:
        item = phase[point]
        out.append(f"| {point_label(*point)} | {item['ideal_fc_mhz']:.4f} | {item['ideal_q']:.4f} | "
                   f"{item['residual_fc_pct']:+.2f} | {item['residual_q_pct']:+.2f} |")
    residual = {figure: [phase[point][f"residual_{figure}_pct"] for point in points]
                for figure in ("fc", "q")}
    out += ["", f"Against ideal units the model's fc lies {min(residual['fc']):+.2f} % to "
            f"{max(residual['fc']):+.2f} % off and its Q {min(residual['q']):+.2f} % to "
            f"{max(residual['q']):+.2f} % off over the {count(points)} points.", ""]
    return out


def crossing_section(data, results):
    out = ["## R and C against the transistors", "",
           "The crossings take R and C to both ends at typical process, and to the end opposite the "
           "process at ss and ff, all at 27 C and 1.80 V with the extracted VDTAs and mirror bank "
           "(run 5).", "",
           "| Crossing | Trim code | fc (MHz) | Q |", "|---|---|---|---|"]
    for crossing in CROSSINGS:
        item = data["crossings"][crossing]
        out.append(f"| {crossing} | {item['code']} | {item['fc']:.4f} | {item['q']:.4f} |")
    out += ["", f"Outside the range of the CI points, the crossings add "
            f"{results['fc']['crossing_extra']:.4f} MHz to the spread of fc and "
            f"{results['q']['crossing_extra']:.4f} to the spread of Q.", ""]
    return out


def mismatch_section(data, results):
    """Statistics of the samples, then their figures on each trim code."""
    out = ["## Mismatch", "",
           f"Run 6 draws the {len(data['samples'])} fixed-seed mismatch samples of the Q mismatch row at "
           "tt with the extracted VDTAs and mirror bank. Each sample runs its own trim search, so its "
           "figures are after trimming. Sigma is the sample standard deviation, as signoff takes it for "
           f"that row, and signoff reads sigma over mean of Q as {data['q_mismatch'] * 100:.3f} % in the "
           "same run.",
           "",
           "| Figure | Mean | Sigma | 3 sigma | Sigma over mean (%) | Sigma within one code |",
           "|---|---|---|---|---|---|"]
    for figure, name in (("fc", "fc (MHz)"), ("q", "Q")):
        result = results[figure]
        out.append(f"| {name} | {result['mean']:.4f} | {result['sigma']:.4f} | {3 * result['sigma']:.4f} | "
                   f"{result['sigma'] / result['mean'] * 100:.3f} | {result['within']:.4f} |")

    # group the samples by code
    fc, q = results["fc"], results["q"]
    out += ["", "| Trim code | Samples | fc mean (MHz) | fc range (MHz) | Q mean | Q range |",
            "|---|---|---|---|---|---|"]
    for code in sorted(fc["groups"]):
        count, fc_mean, fc_low, fc_high = fc["groups"][code]
        _, q_mean, q_low, q_high = q["groups"][code]
        out.append(f"| {code} | {count} | {fc_mean:.4f} | {fc_low:.4f} to {fc_high:.4f} | {q_mean:.4f} | "
                   f"{q_low:.4f} to {q_high:.4f} |")
    return out + [""] + mismatch_text(data, results)


def total_section(results):
    """fc and Q totals, each line with the way it is added."""
    fc, q = results["fc"], results["q"]
    return ["## Total spread", "",
            "| fc line | fc (MHz) | Added as |", "|---|---|---|",
            f"| Trim band, widest code step at the trim point ({fc['widest']}, run 7) | {plain(fc['band'])} "
            "| worst case |",
            f"| Temperature and supply, own range over the CI points (runs 2 and 3) | "
            f"{plain(fc['line_ranges']['drift'])} | worst case |",
            f"| Extraction, own range over the CI points (runs 1 and 2) | "
            f"{plain(fc['line_ranges']['extraction'])} | worst case |",
            f"| R and C crossings outside the CI points (run 5) | {plain(fc['crossing_extra'])} | worst case |",
            f"| Worst-case sum | {plain(fc['trim_worst'])} | |",
            f"| Mismatch, 2 x 3 sigma within one code (run 6) | {plain(6 * fc['within'])} | root sum |",
            f"| Total | {plain(fc['trim_total'])} | |",
            f"| Measured over runs 1, 5 and 6 together | {plain(fc['measured'])} | |",
            f"| Lowest and highest of those runs | {plain(fc['measured_range'][0])} to "
            f"{plain(fc['measured_range'][1])} | |",
            "",
            "| Q line | Q | Added as |", "|---|---|---|",
            f"| Worst-case spread over the CI points (run 1) | {plain(q['spread'])} | worst case |",
            f"| R and C crossings outside it (run 5) | {plain(q['crossing_extra'])} | worst case |",
            f"| Mismatch, 2 x 3 sigma over all samples (run 6) | {plain(6 * q['sigma'])} | root sum |",
            f"| Total | {plain(q['total'])} | |",
            f"| Mismatch, 2 x 3 sigma within one code (run 6) | {plain(6 * q['within'])} | root sum |",
            f"| Total with sigma within one code | {plain(q['total_within'])} | |",
            f"| Measured over runs 1, 5 and 6 together | {plain(q['measured'])} | |",
            f"| Lowest and highest of those runs | {plain(q['measured_range'][0])} to "
            f"{plain(q['measured_range'][1])} | |",
            ""]


def closure_section(data, results):
    return ["## Closure", ""] + [f"- {note}" for note in open_items(data, results)]


def runs_section(data):
    """The command behind every run, with the corner written as C."""
    out = ["", "## Runs", "",
           "Every run uses one ngspice thread, except run 6, which uses two. C stands for each CI "
           f"corner ({', '.join(CORNERS)}) or, in run 5, for each crossing "
           f"({', '.join(CROSSINGS)}).", "",
           "| Run | Netlist | Command | Commit |", "|---|---|---|---|"]
    runs = [("1", "ac", "extracted VDTAs and mirror bank, schematic reference, buffer and top level"),
            ("2", "schematic", "schematic of every block"),
            ("3", "trim_point", "schematic of every block"),
            ("4", "phase", "model, with its units characterised on the extracted VDTAs and mirror bank"),
            *[("4", f"phase_{kind}", f"as run 4, at {corner} taken to -40 C")
              for kind, (corner, _) in COLD_POINTS.items()],
            ("5", "crossing", "as run 1"),
            ("6", "mismatch", "as run 1"),
            ("7", "codes", "schematic of every block")]
    for label, kind, netlist in runs:
        out.append(f"| {label} | {netlist} | `{data['forms'][kind]}` | {data['commit']} |")
    out += ["", "Runs 3 and 7 give --at once for each name, because one --at sets one name and its commas "
            "make a sweep. A forced code skips the trim search. Runs 1, 2 and 5 also hold the corner taken "
            f"to -40 C, from the rows {' and '.join(COLD_ROWS)}, and only those of "
            f"{' and '.join(corner for corner, _ in COLD_POINTS.values())} are used. CI's own `signoff run` was not "
            "made for this page, nor mismatch away from tt, or the other crossings of the crossings "
            "configuration. You can make the runs and this page again with `make error-budget`, which "
            "makes runs 1 to 5 and 7 two at a time and then run 6 alone.", ""]
    return out


def write_document(path, data, results):
    out = method_section(data["commit"])
    out += spread_section("Centre frequency", "fc", data, "fc", results["fc"], " (MHz)")
    out += trim_section(data, results)
    out += spread_section("Quality factor", "Q", data, "q", results["q"], "")
    out += q_shift_text(data, results)
    out += phase_section(data)
    out += crossing_section(data, results)
    out += mismatch_section(data, results)
    out += total_section(results)
    out += closure_section(data, results)
    out += runs_section(data)

    with open(path, "w") as handle:
        handle.write("\n".join(out))
    report(f"wrote {os.path.relpath(path, ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the error budget of fc and Q from its runs.")
    parser.add_argument("--runs", default=RUNS, help="folder of the runs (default build/budget)")
    parser.add_argument("--output", default=OUTPUT, help="page to write (default doc/error_budget.md)")
    args = parser.parse_args(argv)
    try:
        data = read_runs(args.runs)
        results = budget(data)
        write_document(args.output, data, results)
    except BudgetError as error:
        print(f"error_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
