#!/usr/bin/env python3
"""Rufion datasheet plots"""

import argparse
import io
import os
import re
import subprocess
import sys
import tomllib

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import ModelError, read_record  # noqa: E402
from measure import (InputError, bandpass_figures, first_column, integrated_noise,  # noqa: E402
                     magnitude_db, read_scalars, read_table, ring_ratio)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORDS = "build/records"
OUTPUT = "doc/plots"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ss_hot_rc_low"]
CORNER_FILE = "signoff/corners.toml"
TRANSISTORS = "transistors, extracted core"
MODEL = "Verilog-A model"
MODEL_THD = "model_thd_{corner}.csv"
MODEL_THD_COLUMNS = ["amplitude_mvpp", "thd_pct"]
TRIM_CODES = range(8)
RAMPS = ["1u", "10u", "100u"]
STEP_TIME_S = 1e-6
WIDTH_IN = 6.0
DPI = 100

FIGURE_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?P<at>(?: \S+=\S+)*): (?P<body>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")


def report(message):
    print(f"plots: {message}", flush=True)


# Records

def command_bench(command):
    """Bench named by a signoff sim command line, after its configuration."""
    words = command.split()[2:]
    valued = {"-j", "-D", "--out", "--corner", "--samples", "--at", "--seed"}
    positional = []
    index = 0
    while index < len(words):
        if words[index] in valued:
            index += 2
            continue
        if not words[index].startswith("-"):
            positional.append(words[index])
        index += 1
    return positional[1] if len(positional) == 2 else None


def read_record_log(path):
    """Command and per-point figures of one signoff sim log whose first line is its command."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: file not found")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("signoff sim "):
        raise InputError(f"{path}: the first line is not a signoff sim command")
    bench = command_bench(lines[0])
    if bench is None:
        raise InputError(f"{path}: no bench in {lines[0]!r}")
    points = {}
    failures = []
    for line in lines[1:]:
        if line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            failures.append(line.strip())
            continue
        match = FIGURE_LINE.match(line)
        if not match or match["bench"] != bench:
            continue
        at = match["at"].strip()
        items = [FIGURE.match(item) for item in match["body"].split(", ")]
        if not all(items):
            failures.append(f"{' '.join([match['corner'], at]).strip()}: {match['body']}")
            continue
        # keep values as text, because a figure printed more than once reads as a range (a..b)
        points[(match["corner"], at)] = {item["name"]: item["value"] for item in items}
    return {"path": path, "command": lines[0], "bench": bench, "points": points,
            "failures": failures}


def point_folder(corner, at=""):
    """Run folder name that signoff sim gives a corner and its --at values."""
    parts = [corner]
    for pair in at.split():
        name, _, value = pair.partition("=")
        parts.append(f"{name}_{value}")
    return "_".join(parts)


class Records:
    def __init__(self, folder):
        self.folder = folder
        self.logs = {}
        self.used = []

    def log(self, name):
        if name not in self.logs:
            self.logs[name] = read_record_log(os.path.join(self.folder, f"{name}.log"))
        return self.logs[name]

    def point(self, name, corner, at=""):
        """Folder of one run and its figures; a failed or missing run raises."""
        log = self.log(name)
        if log["failures"]:
            raise InputError(f"{log['path']}: failed runs: {'; '.join(log['failures'])}")
        if (corner, at) not in log["points"]:
            raise InputError(f"{log['path']}: no figures for {log['bench']} at {corner} {at}".rstrip())
        if name not in self.used:
            self.used.append(name)
        folder = os.path.join(self.folder, name, "spec", log["bench"], point_folder(corner, at))
        return folder, log["points"][(corner, at)]


def read_model_thd(path):
    """Amplitude (mVpp) and THD (%) columns of a model record."""
    try:
        _, columns, rows = read_record(path)
    except ModelError as error:
        raise InputError(str(error))
    if columns != MODEL_THD_COLUMNS:
        raise InputError(f"{path}: header {','.join(columns)!r}, expected {','.join(MODEL_THD_COLUMNS)!r}")
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: holds nan or inf")
    if np.any(data[:, 0] <= 0) or np.any(data[:, 1] < 0):
        raise InputError(f"{path}: an amplitude is not positive or a THD is negative")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{path}: amplitude is not increasing")
    return data[:, 0], data[:, 1]


# Computations

def rejection_curve(signal, supply):
    """Passband gain at fc less the vdd-to-out gain, at every frequency of the supply sweep."""
    freq = first_column(signal)
    if len(freq) != len(first_column(supply)) or np.any(freq != first_column(supply)):
        raise InputError("the two sweeps differ in frequency")
    passband = bandpass_figures(freq, magnitude_db(signal, "vdb(out)"))["gain_db"]
    return freq, passband - magnitude_db(supply, "vdb(out)"), passband


def corner_labels(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    labels = {}
    for corner in corners:
        label = f"{corner['name']} ({corner['vdd']:.2f} V, {corner['temp']:g} C"
        if "res" in corner:
            label += f", R and C {corner['res']}"
        labels[corner["name"]] = label + ")"
    return labels


# Drawing

def figure(rows=1, height=3.6):
    return plt.subplots(rows, 1, figsize=(WIDTH_IN, height), dpi=DPI, squeeze=False)


def save(fig, path):
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)

    # write a 256-colour palette image, which keeps a plot of many curves under 100 kB
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True)
    report(f"wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


def draw_response(records, labels, path):
    fig, axes = figure()
    axis = axes[0][0]
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(TRIM_CODES)))
    for code, colour in zip(TRIM_CODES, colours):
        folder, figures = records.point("response_tt", "tt", f"trim_force={code:.1f}")
        if figures.get("trim_code") not in (str(code), f"{code:.1f}"):
            raise InputError(f"{folder}: the run reports trim code {figures.get('trim_code')}, not {code}")
        table = read_table(os.path.join(folder, "ac.txt"), ["vdb(out)"])
        freq = first_column(table)
        gain = magnitude_db(table, "vdb(out)")
        centre = bandpass_figures(freq, gain)
        band = (freq >= 1e6) & (freq <= 2e7)
        axis.semilogx(freq[band] / 1e6, gain[band], color=colour,
                      label=f"{code}: {centre['fc'] / 1e6:.2f} MHz, Q {centre['q']:.2f}")
    axis.set_xlim(1, 20)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("in to out (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(title="trim code", fontsize=7, title_fontsize=7, loc="lower center", ncol=2)
    axis.set_title(f"Response over the trim codes, {labels['tt']}\n{TRANSISTORS}", fontsize=9)
    save(fig, path)
    return ("The response from in to out at tt for every trim code, forced in place of the trim search, "
            f"from the ac bench deck ({TRANSISTORS}).")


def draw_rejection(records, labels, path):
    fig, axes = figure()
    axis = axes[0][0]
    for corner in CORNERS:
        folder, _ = records.point(f"psrr_{corner}", corner)
        signal = read_table(os.path.join(folder, "psrr_signal.txt"), ["vdb(out)"])
        supply = read_table(os.path.join(folder, "psrr_supply.txt"), ["vdb(out)"])
        freq, rejection, _ = rejection_curve(signal, supply)
        axis.semilogx(freq / 1e6, rejection, label=f"{labels[corner]}, least {np.min(rejection):.1f} dB")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("passband gain less vdd to out (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Supply rejection at the sign-off corners, trimmed code\n{TRANSISTORS}", fontsize=9)
    save(fig, path)
    return ("The passband gain at fc less the gain from vdd to out, from 100 kHz to 20 MHz, at the sign-off "
            "corners with the code chosen by the trim search. Its least value is the supply rejection "
            f"figure of the psrr bench ({TRANSISTORS}).")


def draw_noise(records, labels, path):
    fig, axes = figure()
    axis = axes[0][0]
    for corner in CORNERS:
        folder, _ = records.point(f"noise_{corner}", corner)
        table = read_table(os.path.join(folder, "noise_spectrum.txt"), ["onoise_spectrum"])
        freq = first_column(table)
        density = table["onoise_spectrum"]
        total = integrated_noise(freq, density, 1e6, 1e7)
        axis.semilogx(freq / 1e6, density * 1e9, label=f"{labels[corner]}, {total * 1e6:.0f} uVrms")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_ylim(bottom=0)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, title="corner, integrated 1 to 10 MHz", title_fontsize=7)
    axis.set_title(f"Output noise density at the sign-off corners, trimmed code\n{TRANSISTORS}", fontsize=9)
    save(fig, path)
    return ("The noise density at out from 1 to 10 MHz at the sign-off corners, with its integral over that "
            f"band in the legend ({TRANSISTORS}).")


def draw_step(records, labels, path):
    folder, _ = records.point("step_tt", "tt")
    table = read_table(os.path.join(folder, "step.txt"), ["v(out)"])
    values = read_scalars(os.path.join(folder, "step_frequency.txt"))
    if "fsig" not in values:
        raise InputError(f"{folder}/step_frequency.txt: no fsig line")
    time = first_column(table)
    out = table["v(out)"]
    ratio = ring_ratio(time, out, STEP_TIME_S, values["fsig"])
    fig, axes = figure()
    axis = axes[0][0]
    axis.plot(time * 1e6, (out - out[0]) * 1e3)
    axis.axvline(STEP_TIME_S * 1e6, color="grey", linestyle=":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out less its start (mV)")
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Response to a 10 mV input step at 1 us, {labels['tt']}, ring ratio {ratio:.2f}\n"
                   f"{TRANSISTORS}", fontsize=9)
    save(fig, path)
    return f"The output after a 10 mV step at in through 1 kohm at tt, with the trimmed code ({TRANSISTORS})."


def draw_startup(records, labels, path):
    fig, axes = figure(len(RAMPS), 6.4)
    for axis, ramp in zip(axes[:, 0], RAMPS):
        folder, _ = records.point("startup_trace_tt", "tt", f"ramp={ramp}")
        table = read_table(os.path.join(folder, "startup_trace.txt"),
                           ["v(vdd)", "ibk2_code0", "ibk2_code7"])
        time = first_column(table) * 1e6
        axis.plot(time, table["ibk2_code0"], label="ibk2, code 0")
        axis.plot(time, table["ibk2_code7"], label="ibk2, code 7")
        axis.set_ylabel("current (uA)", fontsize=8)
        axis.grid(True, alpha=0.3)
        supply = axis.twinx()
        supply.plot(time, table["v(vdd)"], color="grey", linestyle="--", label="vdd")
        supply.set_ylabel("vdd (V)", fontsize=8)
        supply.set_ylim(0, 2)
        axis.set_title(f"{ramp[:-1]} us ramp", fontsize=8)
        lines = axis.get_lines() + supply.get_lines()
        axis.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="lower right")
    axes[-1][0].set_xlabel("time (us)")
    fig.suptitle(f"Start-up on supply ramps, {labels['tt']}\n{TRANSISTORS}", fontsize=9)
    save(fig, path)
    return ("VDTA II's bias current (ibk2, sensed through a replica of its NT diode) and vdd on 1, 10 and "
            "100 us supply ramps at tt, for trim codes 0 and 7. The deck benches/records/startup_trace.sp "
            "holds the circuit of the start-up bench without its steady-supply pair, and it judges "
            f"nothing ({TRANSISTORS}).")


def draw_model_thd(records, labels, path):
    found = [corner for corner in CORNERS
             if os.path.isfile(os.path.join(records.folder, MODEL_THD.format(corner=corner)))]
    if not found:
        looked = os.path.relpath(os.path.join(records.folder, MODEL_THD.format(corner="CORNER")), ROOT)
        raise InputError(f"no model THD record, {looked} is missing for every corner "
                         f"({', '.join(CORNERS)}). It is written from the {MODEL}, not by make plots")
    fig, axes = figure()
    axis = axes[0][0]
    for corner in found:
        amplitude, distortion = read_model_thd(os.path.join(records.folder, MODEL_THD.format(corner=corner)))
        axis.plot(amplitude, distortion, marker="o", markersize=3, label=labels[corner])
    axis.set_xlabel("input amplitude (mVpp)")
    axis.set_ylabel("THD at out (%)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"THD against input amplitude\n{MODEL}, {', '.join(found)}", fontsize=9)
    save(fig, path)
    return f"THD at out against the input amplitude, from the {MODEL} at {', '.join(found)}."


PLOTS = [
    ("response_tt.png", "Response over the trim codes", draw_response),
    ("supply_rejection.png", "Supply rejection", draw_rejection),
    ("noise_density.png", "Output noise", draw_noise),
    ("step_tt.png", "Step response", draw_step),
    ("startup_tt.png", "Start-up", draw_startup),
    ("thd_model.png", "THD against amplitude", draw_model_thd),
]


# Run record

def git_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    if not head:
        raise InputError("git rev-parse --short HEAD gave no commit")
    # leave out what this command writes itself
    dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{OUTPUT}", ":!doc/rufion_*.png"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def write_readme(path, commit, drawn, missing, pictures, invocation):
    lines = [
        "# Rufion plots",
        "",
        f"These plots were drawn by `{invocation}` at commit {commit}. The target records every run "
        "below with `signoff sim` into build/records/, and scripts/plots.py draws the plots from those "
        "records, so you can redraw them with the same command. Transistor plots simulate the extracted netlists of the three VDTAs and the mirror "
        "bank, with the reference, the buffer and the top level as schematic. The corners are those "
        "of the sign-off, and the trim code is chosen by the trim search at 27 C and 1.80 V unless a "
        "plot says that it is forced. Every run keeps its deck (run.sp) and log (run.log) in its folder.",
        "",
    ]
    for name, heading, caption, commands in drawn:
        lines += [f"## {heading}", "", f"![{heading}]({name})", "", caption, ""]
        if commands:
            intro = "The run was recorded with this command:" if len(commands) == 1 else \
                "The runs were recorded with these commands:"
            lines += [intro, "", "```"] + commands + ["```", ""]
    if pictures:
        lines += ["## Layout", "",
                  "The drawn cells are shown from their GDS, written by Magic (`make layout`) and drawn "
                  f"with KLayout by `make pictures` (scripts/layout_png.py) in the same run at commit {commit}.",
                  ""]
        for cell in pictures:
            lines += [f"![{cell}](../{cell}.png)", ""]
    if missing:
        lines += ["## Not drawn", "", "These plots could not be drawn in this run, so no picture is kept:", ""]
        lines += [f"- {heading} ({name}): {reason}" for name, heading, reason in missing]
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    report(f"wrote {os.path.relpath(path, ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from recorded runs.")
    parser.add_argument("--records", default=RECORDS, help=f"recorded runs (default {RECORDS})")
    parser.add_argument("--output", default=OUTPUT, help=f"folder for the plots (default {OUTPUT})")
    parser.add_argument("--pictures", nargs="*", default=[], help="cells whose doc/CELL.png to list")
    parser.add_argument("--invocation", default="make plots", help="command named in the README")
    args = parser.parse_args(argv)

    records = Records(os.path.join(ROOT, args.records))
    output = os.path.join(ROOT, args.output)
    os.makedirs(output, exist_ok=True)
    labels = corner_labels(CORNER_FILE)
    commit = git_commit()
    report(f"drawing {len(PLOTS)} plots from {args.records} at commit {commit}")

    # draw every plot, keeping the failures for the end
    drawn = []
    missing = []
    for name, heading, draw in PLOTS:
        path = os.path.join(output, name)
        records.used = []
        try:
            caption = draw(records, labels, path)
        except (InputError, OSError, KeyError, ValueError) as error:
            report(f"{heading.lower()} not drawn: {error}")
            missing.append((name, heading, str(error)))
            if os.path.exists(path):
                os.remove(path)
            continue
        commands = [records.log(record)["command"] for record in records.used]
        drawn.append((name, heading, caption, commands))

    # check the layout pictures
    pictures = []
    for cell in args.pictures:
        picture = os.path.join(ROOT, "doc", f"{cell}.png")
        if os.path.isfile(picture):
            pictures.append(cell)
        else:
            report(f"layout picture of {cell} not found: doc/{cell}.png")
            missing.append((f"../{cell}.png", f"Layout of {cell}", "doc/" + cell + ".png not found"))

    write_readme(os.path.join(output, "README.md"), commit, drawn, missing, pictures, args.invocation)
    report(f"{len(drawn)} plots drawn, {len(pictures)} layout pictures listed, {len(missing)} missing")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
