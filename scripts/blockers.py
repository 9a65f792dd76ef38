#!/usr/bin/env python3
"""Rufion out-of-band blockers"""

import argparse
import math
import os
import re
import sys
import time as clock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngspice_runner  # noqa: E402
from crossings import parse_output  # noqa: E402
from measure import (InputError, bandpass_figures, first_column, read_table,  # noqa: E402
                     tone_amplitude, uniform, whole_periods)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "rufion.sp")
TRIM_SEARCH = os.path.join(ROOT, "benches", "trim_search.inc")
BENCH = "blockers"
CONFIG = "records/rufion_blockers.toml"
CORNER_RUN = (f"signoff sim -j 1 --samples 0 {CONFIG} {BENCH} --corner CORNER "
              "--out build/blockers/CORNER")

TONES = [("200k", 2e5, "200 kHz"), ("1m", 1e6, "1 MHz"), ("20m", 2e7, "20 MHz")]
PILOT_VPP = 0.05
LOW_VPP = 0.01
HIGH_VPP = 1.6
STEPS = 7
LIMIT_DB = 1.0

# The pilot is rounded to this grid, so that every tone, harmonic and intermodulation product
# is a whole number of periods in a window of 1 / GRID_HZ and none leaks into the pilot's bin.
GRID_HZ = 1e5
WINDOWS = 2
SETTLE_S = 10e-6
STEP_S = 1e-9
SETTLED_DB = 0.1

# Rb times Cc at the input, used to start each tone at the phase of its steady state
COUPLING_S = 5.55e-6


class BlockersError(Exception):
    pass


# Measurement

def pilot_amplitudes(time, signal, pilot_hz, window_s, count=WINDOWS):
    """Pilot amplitude in each of the last count windows of window_s, oldest first."""
    time, signal = uniform(time, signal)
    periods = window_s * pilot_hz
    if abs(periods - round(periods)) > 1e-6 * periods:
        raise InputError(f"window of {window_s:g} s is not a whole number of periods of "
                         f"{pilot_hz:g} Hz")
    if (time[-1] - time[0]) * (1 + 1e-6) < count * window_s:
        raise InputError(f"record of {time[-1] - time[0]:.4g} s holds fewer than {count} windows "
                         f"of {window_s:g} s")
    span = whole_periods(time, 1 / window_s, count)
    t, v = time[span], signal[span]
    size = len(t) // count
    amplitudes = []
    for index in range(count):
        part = slice(index * size, (index + 1) * size)
        amplitudes.append(tone_amplitude(t[part], v[part] - v[part].mean(), pilot_hz))
    return amplitudes


def shift_db(amplitude, reference):
    if not (amplitude > 0 and reference > 0):
        raise InputError(f"pilot amplitude {amplitude:g} against {reference:g}, no pilot found")
    return 20 * math.log10(amplitude / reference)


def crossing_amplitude(below, below_db, above, above_db, limit_db):
    """Amplitude at limit_db, with the log of the shift taken linear in the log of the amplitude."""
    low, high = abs(below_db), abs(above_db)
    if not 0 < low < limit_db <= high:
        return math.sqrt(below * above)
    fraction = math.log(limit_db / low) / math.log(high / low)
    return below * (above / below) ** fraction


def search_limit(shift_at, low=LOW_VPP, high=HIGH_VPP, steps=STEPS, limit_db=LIMIT_DB):
    """Tone amplitude at which the pilot moves by limit_db either way, by bisection in log amplitude."""
    shifts = {}

    def moved(amplitude):
        shifts[amplitude] = shift_at(amplitude)
        return abs(shifts[amplitude]) >= limit_db

    if not moved(high):
        return {"kind": "above", "vpp": high, "shifts": shifts}
    below, above = low, high
    for _ in range(steps):
        middle = math.sqrt(below * above)
        if moved(middle):
            above = middle
        else:
            below = middle

    # the bracket never left the low end, so check that end itself
    if below not in shifts and moved(below):
        return {"kind": "below", "vpp": below, "shifts": shifts}
    value = crossing_amplitude(below, shifts[below], above, shifts[above], limit_db)
    return {"kind": "measured", "vpp": value, "below": below, "above": above, "shifts": shifts}


# Decks

def circuit_lines(title, header, netlist, sources):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        "vsupply vdd 0 dc {vdd}",
        "rt0h trim0 vdd 1e9", "rt0l trim0 0 1",
        "rt1h trim1 vdd 1e9", "rt1l trim1 0 1",
        "rt2h trim2 vdd 1e9", "rt2l trim2 0 1",
        *sources,
        "rsrc src in 1k",
        "xdut in out trim0 trim1 trim2 vdd 0 rufion",
        "cload out 0 2p",
        f".include {TRIM_SEARCH}",
    ]


def control_lines(body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=8", *body, ".endc", ".end", ""]


def ac_deck(header, netlist, trim_force, listing):
    lines = circuit_lines("Rufion blockers, trim search and fc", header, netlist,
                          ["vsig src 0 dc {vdd/2} ac 1"])
    # The trim search file sets the default last, so a forced code must follow it.
    if trim_force is not None:
        lines.append(f".param trim_force = {trim_force}")
    lines += control_lines(["ac dec 400 1e5 1e8", f"wrdata {listing} vdb(out)"])
    return "\n".join(lines)


def tone_phase_deg(tone_hz):
    """Start phase at which the input high-pass has no transient to settle."""
    return -math.degrees(math.atan(1 / (2 * math.pi * tone_hz * COUPLING_S)))


def tran_deck(header, netlist, code, pilot_hz, tone_hz, tone_vpp, listing):
    pilot = f"vsig src tone dc 0 sin(0 {PILOT_VPP / 2:g} {pilot_hz:.9g})"
    if tone_vpp > 0:
        tone = (f"vtone tone 0 dc {{vdd/2}} sin({{vdd/2}} {tone_vpp / 2:.6g} {tone_hz:.9g} 0 0 "
                f"{tone_phase_deg(tone_hz):.4g})")
    else:
        tone = "vtone tone 0 dc {vdd/2}"
    lines = circuit_lines("Rufion blockers, pilot and one tone", header, netlist, [pilot, tone])
    lines.append(f".param trim_force = {code}")
    stop = SETTLE_S + WINDOWS / GRID_HZ
    lines += control_lines([
        f"tran {STEP_S:g} {stop:g} {SETTLE_S:g} {STEP_S:g}",
        "linearize v(out)",
        f"wrdata {listing} v(out)",
    ])
    return "\n".join(lines)


# Runs

def echoed_code(output):
    matches = re.findall(r"^trim_code\s*=\s*(\S+)\s*$", output, re.M)
    if not matches or not re.fullmatch(r"[0-7]", matches[-1]):
        raise BlockersError("ngspice printed no trim code from 0 to 7")
    return int(matches[-1])


class Bench:
    def __init__(self, header, netlist, workdir, code, pilot_hz):
        self.header = header
        self.netlist = netlist
        self.workdir = workdir
        self.code = code
        self.pilot_hz = pilot_hz
        self.runs = 0
        self.worst_drift_db = 0.0

    def pilot(self, tone_hz, tone_vpp):
        """Pilot amplitude at the output with one tone, after checking that it has settled."""
        self.runs += 1
        name = f"tran_{self.runs:02d}"
        listing = f"{name}.txt"
        deck = tran_deck(self.header, self.netlist, self.code, self.pilot_hz, tone_hz, tone_vpp,
                         listing)
        ngspice_runner.run(deck, self.workdir, name, [listing])
        table = read_table(os.path.join(self.workdir, listing), ["v(out)"])
        amplitudes = pilot_amplitudes(first_column(table), table["v(out)"], self.pilot_hz,
                                      1 / GRID_HZ)
        drift = shift_db(amplitudes[-1], amplitudes[-2])
        self.worst_drift_db = max(self.worst_drift_db, abs(drift))
        if abs(drift) > SETTLED_DB:
            raise BlockersError(f"{name}: the pilot moved by {drift:.3f} dB between the last two "
                                f"windows, so it has not settled")
        return amplitudes[-1]


def run_bench():
    started = clock.monotonic()
    try:
        header, netlist, workdir, corner, trim_force = ngspice_runner.environment()
        corner = corner or "unnamed corner"

        # trim search and fc
        print(f"blockers: trim search and AC sweep at {corner}", flush=True)
        listing = "blockers_ac.txt"
        output = ngspice_runner.run(ac_deck(header, netlist, trim_force, listing), workdir,
                                    "blockers_ac", [listing])
        code = echoed_code(output)
        table = read_table(os.path.join(workdir, listing), ["vdb(out)"])
        fc = bandpass_figures(first_column(table), table["vdb(out)"])["fc"]
        pilot_hz = round(fc / GRID_HZ) * GRID_HZ
        print(f"blockers: code {code}, fc {fc / 1e6:.4f} MHz, pilot at {pilot_hz / 1e6:.4g} MHz",
              flush=True)
        bench = Bench(header, netlist, workdir, code, pilot_hz)

        # reference without a tone
        reference = bench.pilot(0, 0)
        print(f"blockers: pilot alone gives {2e3 * reference:.4g} mVpp at the output", flush=True)

        # search each tone
        results = {}
        for label, tone_hz, tone_text in TONES:
            def shift_at(vpp, tone_hz=tone_hz, tone_text=tone_text):
                shift = shift_db(bench.pilot(tone_hz, vpp), reference)
                print(f"blockers: a {tone_text} tone of {vpp * 1e3:.4g} mVpp moves the pilot by "
                      f"{shift:+.3f} dB", flush=True)
                return shift
            results[label] = search_limit(shift_at)

        print(f"trim_code = {code}")
        print(f"fc_mhz = {fc / 1e6:.5g}")
        print(f"pilot_mhz = {pilot_hz / 1e6:.5g}")
        print(f"pilot_out_mvpp = {2e3 * reference:.5g}")
        for label, _, tone_text in TONES:
            result = results[label]
            vpp = result["vpp"] * 1e3
            if result["kind"] == "measured":
                print(f"tone_{label}_mvpp = {vpp:.4g}")
            elif result["kind"] == "above":
                print(f"tone_{label}_above_mvpp = {vpp:.4g}")
                print(f"{tone_text} tone: the pilot moves by less than {LIMIT_DB:g} dB "
                      f"at {vpp:.4g} mVpp, so the limit lies above {vpp:.4g} mVpp")
            else:
                print(f"tone_{label}_below_mvpp = {vpp:.4g}")
                print(f"{tone_text} tone: the pilot moves by {LIMIT_DB:g} dB or more "
                      f"already at {vpp:.4g} mVpp, so the limit lies below it")
            print(f"tone_{label}_shift_at_bound_db = {result['shifts'][HIGH_VPP]:.4g}")
        print(f"settle_db = {bench.worst_drift_db:.3g}")
        print(f"blockers: {bench.runs} transients in {(clock.monotonic() - started) / 60:.1f} min",
              flush=True)
    except (BlockersError, ngspice_runner.RunError, InputError, OSError) as error:
        print(f"blockers.py: {error}", file=sys.stderr)
        return 1
    return 0


# Record

def read_log(path, corner):
    """Figures of one corner from the output of signoff sim."""
    if not os.path.isfile(path):
        raise BlockersError(f"{path}: file not found")
    with open(path) as handle:
        result = parse_output(BENCH, corner, handle.read(), None)
    if result["failures"]:
        raise BlockersError(f"{path}: {'; '.join(result['failures'])}")
    figures = {}
    for name, value in result["figures"].items():
        try:
            figures[name] = float(value)
        except ValueError:
            raise BlockersError(f"{path}: {name} is not a number: {value!r}")
    needed = ["trim_code", "fc_mhz", "pilot_mhz", "pilot_out_mvpp"]
    for label, _, _ in TONES:
        needed.append(f"tone_{label}_shift_at_bound_db")
        kinds = [f"tone_{label}_mvpp", f"tone_{label}_above_mvpp", f"tone_{label}_below_mvpp"]
        if sum(kind in figures for kind in kinds) != 1:
            raise BlockersError(f"{path}: no single figure for the {label} tone")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BlockersError(f"{path}: missing {', '.join(missing)}")
    return figures


def limit_text(figures, label):
    if f"tone_{label}_mvpp" in figures:
        return f"{figures[f'tone_{label}_mvpp']:.4g}"
    if f"tone_{label}_above_mvpp" in figures:
        return f"above {figures[f'tone_{label}_above_mvpp']:.4g}"
    return f"below {figures[f'tone_{label}_below_mvpp']:.4g}"


def record_text(corners, invocation, state):
    heads = " | ".join(f"{text} (mVpp)" for _, _, text in TONES)
    lines = [
        "# Rufion out-of-band blockers",
        "",
        "A tone outside the passband that reaches the input together with the pilot, such as the "
        "low-frequency content of the link that the monitor signal carries, can compress or lift the "
        f"pilot at the output. The table gives the largest tone, in mVpp at the source, that moves "
        f"the pilot's output amplitude by {LIMIT_DB:g} dB either way. Use it to judge how much "
        "out-of-band content you can let reach the input.",
        "",
        f"| Corner | Trim code | fc (MHz) | Pilot out (mVpp) | {heads} |",
        "|---|---|---|---|" + "---|" * len(TONES),
    ]
    for corner, figures in corners.items():
        limits = " | ".join(limit_text(figures, label) for label, _, _ in TONES)
        lines.append(f"| {corner} | {figures['trim_code']:g} | {figures['fc_mhz']:.4g} | "
                     f"{figures['pilot_out_mvpp']:.4g} | {limits} |")
    bounded = any(f"tone_{label}_above_mvpp" in figures
                  for figures in corners.values() for label, _, _ in TONES)
    lines.append("")
    if bounded:
        lines += [
            f"A limit written as above {HIGH_VPP * 1e3:g} means that even a tone of {HIGH_VPP * 1e3:g} "
            f"mVpp, the largest that was simulated, moved the pilot by less than {LIMIT_DB:g} dB, so "
            "the figure is a lower bound.",
            "",
        ]
    lines += [
        f"The next table gives the pilot's shift in dB with a tone of {HIGH_VPP * 1e3:g} mVpp, where "
        "a negative shift is compression. The shift need not grow steadily with the tone, so this "
        "table only shows how far past the limit the pilot goes.",
        "",
        "| Corner | " + " | ".join(f"{text} (dB)" for _, _, text in TONES) + " |",
        "|---|" + "---|" * len(TONES),
    ]
    for corner, figures in corners.items():
        shifts = " | ".join(f"{figures[f'tone_{label}_shift_at_bound_db']:+.3g}"
                            for label, _, _ in TONES)
        lines.append(f"| {corner} | {shifts} |")
    lines += [
        "",
        "## Method",
        "",
        f"The bench first runs the trim search of the filter benches and an AC sweep to find fc at "
        f"the corner. Every transient then drives the whole IP through 1 kohm into a 2 pF load with a "
        f"{PILOT_VPP * 1e3:g} mVpp pilot and at most one tone, both centred at half the supply. The "
        f"pilot is placed at fc rounded to {GRID_HZ / 1e3:g} kHz, so that its amplitude can be read "
        f"by a DFT over a window of {1e6 / GRID_HZ:g} us that holds whole periods of every tone, "
        "harmonic and intermodulation product. Each run settles for "
        f"{SETTLE_S * 1e6:g} us, and its last two windows must agree within {SETTLED_DB:g} dB. The "
        "reference is the same run without a tone. For each tone frequency the bench bisects the "
        f"tone amplitude in log steps between {LOW_VPP * 1e3:g} and {HIGH_VPP * 1e3:g} mVpp, "
        f"{STEPS} times, and interpolates the log of the shift across the last bracket, which spans "
        f"{100 * ((HIGH_VPP / LOW_VPP) ** (1 / 2 ** STEPS) - 1):.0f} %.",
        "",
        "The figures come from transistors, extracted VDTAs and mirror bank, the rest schematic. "
        "Only the corners in the table were run.",
        "",
        "| Run | |",
        "|---|---|",
        f"| command | `{invocation}` |",
        f"| configuration | {CONFIG} |",
        f"| each corner | `{CORNER_RUN}` |",
        f"| commit | {state} |",
        "",
    ]
    return "\n".join(lines)


def run_record(args):
    try:
        corners = {}
        for path in args.logs:
            corner = os.path.basename(path).removesuffix(".log")
            print(f"blockers: reading {corner} from {path}", flush=True)
            corners[corner] = read_log(path, corner)
        # The commit is the one that the runs started on, kept beside their logs.
        commit_file = os.path.join(os.path.dirname(os.path.abspath(args.logs[0])), "commit.txt")
        if not os.path.isfile(commit_file):
            raise BlockersError(f"{commit_file}: no commit recorded for the runs")
        with open(commit_file) as handle:
            state = handle.read().strip()
        if not state:
            raise BlockersError(f"{commit_file}: empty")
        text = record_text(corners, args.invocation, state)
        os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
        with open(args.output, "w") as handle:
            handle.write(text)
        print(f"blockers: wrote {args.output}", flush=True)
    except (BlockersError, OSError) as error:
        print(f"blockers.py: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rufion out-of-band blockers.")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("bench", help="run at the corner that signoff sets")
    record = sub.add_parser("record", help="write the table from signoff sim logs named CORNER.log")
    record.add_argument("logs", nargs="+")
    record.add_argument("--output", required=True)
    record.add_argument("--command", default="make blockers", dest="invocation")
    args = parser.parse_args(argv)
    if args.command == "bench":
        return run_bench()
    return run_record(args)


if __name__ == "__main__":
    sys.exit(main())
