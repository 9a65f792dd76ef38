#!/usr/bin/env python3
"""Rufion figures from ngspice wrdata files."""

import argparse
import math
import os
import re
import sys

import numpy as np


class InputError(Exception):
    pass


# Readers

def read_table(path, columns=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: file not found")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise InputError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {line.strip()!r}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: holds nan or inf")
    table = {}
    for index, name in enumerate(names):
        # a complex vector gives two columns of one name, real then imaginary
        if name in table:
            table[name] = table[name] + 1j * data[:, index]
        else:
            table[name] = data[:, index]
    if columns:
        missing = [name for name in columns if name not in table]
        if missing:
            raise InputError(f"{path}: missing columns {', '.join(missing)}")
    return table


def read_scalars(path):
    """Read 'name = value' lines, as ngspice print writes them."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: file not found")
    values = {}
    pattern = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise InputError(f"{path}: not a number: {line.strip()!r}")
    if not values:
        raise InputError(f"{path}: no 'name = value' lines")
    return values


def first_column(table):
    return next(iter(table.values()))


def magnitude_db(table, name):
    values = table[name]
    if np.iscomplexobj(values):
        return 20 * np.log10(np.abs(values))
    return values


# Frequency response

def bandpass_figures(freq, gain_db):
    """Peak frequency, gain and Q from the -3 dB points, interpolated on log frequency."""
    if np.any(np.diff(freq) <= 0):
        raise InputError("frequency is not increasing")
    peak = int(np.argmax(gain_db))
    if peak == 0 or peak == len(freq) - 1:
        raise InputError("the peak lies at the edge of the sweep")
    level = gain_db[peak] - 3.0103
    below = np.where(gain_db[:peak] < level)[0]
    above = np.where(gain_db[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise InputError("the sweep does not reach 3 dB below the peak on both sides")
    low_index = below[-1]
    high_index = peak + above[0]

    def crossing(left, right):
        x0, x1 = math.log(freq[left]), math.log(freq[right])
        y0, y1 = gain_db[left], gain_db[right]
        return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))

    low = crossing(low_index, low_index + 1)
    high = crossing(high_index - 1, high_index)
    # refine the peak with a parabola on log frequency
    x = np.log(freq[peak - 1:peak + 2])
    y = gain_db[peak - 1:peak + 2]
    curve = np.polyfit(x, y, 2)
    centre = math.exp(-curve[1] / (2 * curve[0])) if curve[0] < 0 else freq[peak]
    return {"fc": centre, "gain_db": float(np.polyval(curve, math.log(centre))),
            "q": centre / (high - low), "f_low": low, "f_high": high}


def worst_in_band(freq, values_db, low, high):
    """Largest value and its frequency between low and high, both ends included."""
    band = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if not np.any(band):
        raise InputError(f"no points between {low:g} and {high:g} Hz")
    index = int(np.argmax(np.where(band, values_db, -np.inf)))
    return float(values_db[index]), float(freq[index])


# Time domain

def tone_amplitude(time, signal, frequency):
    """Amplitude of one tone over a uniformly sampled whole number of its periods."""
    step = time[1] - time[0]
    phase = 2 * math.pi * frequency * time
    span = step * len(time)
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3 * max(1, periods) or round(periods) < 1:
        raise InputError(f"window of {span:g} s is not a whole number of periods of {frequency:g} Hz")
    in_phase = 2 * np.mean(signal * np.cos(phase))
    quadrature = 2 * np.mean(signal * np.sin(phase))
    return math.hypot(in_phase, quadrature)


def uniform(time, signal):
    if len(time) < 8:
        raise InputError("too few samples")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise InputError("time is not increasing")
    # allow for the rounding of printed times, nothing more
    if np.max(steps) - np.min(steps) > 1e-3 * np.mean(steps):
        raise InputError("samples are not uniform; linearize before wrdata")
    return time, signal


def whole_periods(time, frequency, periods=None):
    """Indices of the last whole periods of the record, excluding the closing sample."""
    step = time[1] - time[0]
    per_period = 1 / (frequency * step)
    available = int((time[-1] - time[0]) * frequency + 1e-6)
    count = available if periods is None else min(periods, available)
    if count < 1:
        raise InputError("record shorter than one period")
    samples = int(round(count * per_period))
    if abs(samples - count * per_period) > 1e-3 * samples:
        raise InputError("sample step does not divide the period")
    return slice(len(time) - samples - 1, len(time) - 1)


def thd(time, signal, frequency, harmonics=9, periods=10):
    time, signal = uniform(time, signal)
    window = whole_periods(time, frequency, periods)
    t, v = time[window], signal[window] - np.mean(signal[window])
    fundamental = tone_amplitude(t, v, frequency)
    if fundamental <= 0:
        raise InputError("no fundamental")
    rest = [tone_amplitude(t, v, k * frequency) for k in range(2, harmonics + 1)]
    return 100 * math.sqrt(sum(a * a for a in rest)) / fundamental


def selectivity(time, source, output, pilot, tones, window_start):
    time, source = uniform(time, source)
    chosen = time >= window_start - 1e-15
    if np.count_nonzero(chosen) < 8:
        raise InputError(f"record ends before the window at {window_start:g} s")
    base = min(tones + [pilot])
    t = time[chosen]
    span = int((t[-1] - t[0]) * base + 1e-6) / base
    count = int(round(span / (t[1] - t[0])))
    if count < 8:
        raise InputError("window shorter than one period of the lowest tone")
    t = t[:count]
    s = source[chosen][:count]
    o = output[chosen][:count]
    s = s - np.mean(s)
    o = o - np.mean(o)

    def ratio_db(signal):
        wanted = tone_amplitude(t, signal, pilot)
        unwanted = max(tone_amplitude(t, signal, f) for f in tones)
        return 20 * math.log10(wanted / unwanted)

    return ratio_db(o) - ratio_db(s)


def ring_ratio(time, signal, step_time, frequency):
    """Peak-to-peak of the second period after a step over that of the first."""
    period = 1 / frequency
    baseline = signal[time >= step_time + 6 * period]
    if len(baseline) < 2:
        raise InputError("record ends before six periods after the step")

    def swing(start):
        chosen = (time >= start) & (time < start + period)
        if np.count_nonzero(chosen) < 4:
            raise InputError("too few samples in a period")
        return float(np.max(signal[chosen]) - np.min(signal[chosen]))

    first = swing(step_time)
    if first <= 0:
        raise InputError("no response to the step")
    return swing(step_time + period) / first


# Noise

def integrated_noise(freq, density, low, high):
    """Root of the integral of density squared from low to high (trapezoids)."""
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise InputError(f"spectrum does not cover {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise InputError("negative noise density")
    grid = np.unique(np.concatenate([[low, high], freq[(freq > low) & (freq < high)]]))
    power = np.interp(grid, freq, density ** 2)
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2))


def noise_shares(totals, groups):
    """Sum integrated device noise powers by block, from ngspice's noise2 plot."""
    prefix = "onoise_total"
    devices = {name[len(prefix) + 1:]: value for name, value in totals.items()
               if name.startswith(prefix) and name[len(prefix):len(prefix) + 1] in ("_", ".")}
    if not devices:
        raise InputError("no per-device noise in the summary")

    # drop the components (.id, .1overf, _thermal) of a device whose total is listed
    def is_component(name):
        for separator in (".", "_"):
            parent = name.rpartition(separator)[0]
            if parent and parent in devices:
                return True
        return False

    leaves = {name: value for name, value in devices.items() if not is_component(name)}
    shares = {group: 0.0 for group in groups}
    shares["other"] = 0.0
    for name, value in leaves.items():
        for group, markers in groups.items():
            if any(marker in name for marker in ([markers] if isinstance(markers, str) else markers)):
                shares[group] += value ** 2
                break
        else:
            shares["other"] += value ** 2
    return {group: math.sqrt(power) for group, power in shares.items()}


# Commands

def command_ac(args):
    table = read_table(args.file, [args.column])
    freq = first_column(table)
    figures = bandpass_figures(freq, magnitude_db(table, args.column))
    print(f"fc_mhz = {figures['fc'] / 1e6:.5g}")
    print(f"q = {figures['q']:.5g}")
    print(f"gain_db = {figures['gain_db']:.5g}")


def command_psrr(args):
    signal = read_table(args.signal, ["vdb(out)"])
    supply = read_table(args.supply, ["vdb(out)", args.vcm_column])
    freq = first_column(signal)
    if len(freq) != len(first_column(supply)) or np.any(freq != first_column(supply)):
        raise InputError("the two sweeps differ in frequency")
    peak = bandpass_figures(freq, signal["vdb(out)"])
    worst, at = worst_in_band(freq, supply["vdb(out)"], args.low, args.high)
    vcm, vcm_at = worst_in_band(freq, supply[args.vcm_column], args.low, args.high)
    print(f"passband_db = {peak['gain_db']:.5g}")
    print(f"supply_worst_db = {worst:.5g}")
    print(f"supply_worst_mhz = {at / 1e6:.5g}")
    print(f"rejection_db = {peak['gain_db'] - worst:.5g}")
    print(f"vcm_db = {vcm:.5g}")
    print(f"vcm_worst_mhz = {vcm_at / 1e6:.5g}")


def signal_frequency(args):
    if args.frequency_from:
        values = read_scalars(args.frequency_from)
        if "fsig" not in values:
            raise InputError(f"{args.frequency_from}: no fsig line")
        return values["fsig"]
    if args.frequency is None:
        raise InputError("no frequency given")
    return args.frequency


def command_thd(args):
    table = read_table(args.file, ["v(out)"])
    frequency = signal_frequency(args)
    print(f"thd_pct = {thd(first_column(table), table['v(out)'], frequency):.4g}")


def command_noise(args):
    table = read_table(args.spectrum, ["onoise_spectrum"])
    total = integrated_noise(first_column(table), table["onoise_spectrum"], args.low, args.high)
    print(f"output_uvrms = {total * 1e6:.5g}")
    if args.summary:
        groups = {"vdta_bq": "xdut.xbq.", "vdta_k1": "xdut.xk1.", "vdta_k2": "xdut.xk2.",
                  "mirrors": "xdut.xmir.", "reference": "xdut.xref.", "buffer": "xdut.xbuf.",
                  "rb": "xdut.xrb", "leads": ("xdut.xql", "xdut.xmlead"), "source": "rsrc"}
        shares = noise_shares(read_scalars(args.summary), groups)
        for group, value in shares.items():
            print(f"share_{group}_uvrms = {value * 1e6:.4g}")


def command_function(args):
    table = read_table(args.file, ["v(src)", "v(out)", "v(vdd)", "vsupply#branch"])
    time = first_column(table)
    figure = selectivity(time, table["v(src)"], table["v(out)"], args.pilot,
                         [args.low_tone, args.high_tone], args.window)
    chosen = time >= args.window
    power = -np.mean(table["v(vdd)"][chosen] * table["vsupply#branch"][chosen])
    print(f"selectivity_db = {figure:.4g}")
    print(f"power_mw = {power * 1e3:.4g}")


def command_power(args):
    table = read_table(args.file, ["v(src)", "v(out)", "v(vdd)", "vsupply#branch"])
    time, _ = uniform(first_column(table), table["v(vdd)"])
    power = -table["v(vdd)"] * table["vsupply#branch"]
    end = time[-1]
    early = (time >= end - 2 * args.window - 1e-15) & (time < end - args.window - 1e-15)
    late = time >= end - args.window - 1e-15
    if time[0] > end - 2 * args.window or np.count_nonzero(early) < 8:
        raise InputError(f"record shorter than two windows of {args.window:g} s")
    settled = np.mean(power[late])
    drift = 100 * abs(settled - np.mean(power[early])) / abs(settled)
    if drift > args.drift:
        raise InputError(f"supply power still moves {drift:.2f} % between the windows, not settled")

    # a dead or stuck part draws little power, so ask for the pilot at out
    pilot = tone_amplitude(time[late][:-1], table["v(out)"][late][:-1] - np.mean(table["v(out)"][late]), args.pilot)
    source = tone_amplitude(time[late][:-1], table["v(src)"][late][:-1] - np.mean(table["v(src)"][late]), args.pilot)
    gain_db = 20 * math.log10(pilot / source)
    if gain_db < args.min_gain:
        raise InputError(f"pilot gain {gain_db:.1f} dB is under {args.min_gain:g} dB, the filter is not running")
    print(f"power_mw = {settled * 1e3:.4g}")
    print(f"power_drift_pct = {drift:.3g}")
    print(f"pilot_gain_db = {gain_db:.4g}")


def command_step(args):
    table = read_table(args.file, ["v(out)"])
    ratio = ring_ratio(first_column(table), table["v(out)"], args.step_time, signal_frequency(args))
    print(f"ring_ratio = {ratio:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)

    ac = sub.add_parser("ac", help="fc, Q and gain of a bandpass sweep")
    ac.add_argument("file")
    ac.add_argument("--column", default="vdb(out)")
    ac.set_defaults(run=command_ac)

    psrr = sub.add_parser("psrr", help="rejection against the passband gain")
    psrr.add_argument("signal")
    psrr.add_argument("supply")
    psrr.add_argument("--vcm-column", default="vdb(xdut.vcm)")
    psrr.add_argument("--low", type=float, default=1e5)
    psrr.add_argument("--high", type=float, default=2e7)
    psrr.set_defaults(run=command_psrr)

    distortion = sub.add_parser("thd", help="THD over whole periods")
    distortion.add_argument("file")
    distortion.add_argument("frequency", type=float, nargs="?")
    distortion.add_argument("--frequency-from")
    distortion.set_defaults(run=command_thd)

    noise = sub.add_parser("noise", help="integrated output noise")
    noise.add_argument("spectrum")
    noise.add_argument("--summary")
    noise.add_argument("--low", type=float, default=1e6)
    noise.add_argument("--high", type=float, default=1e7)
    noise.set_defaults(run=command_noise)

    function = sub.add_parser("function", help="selectivity and power from one transient")
    function.add_argument("file")
    function.add_argument("--window", type=float, required=True)
    function.add_argument("--pilot", type=float, default=5e6)
    function.add_argument("--low-tone", type=float, default=1e6)
    function.add_argument("--high-tone", type=float, default=25e6)
    function.set_defaults(run=command_function)

    power = sub.add_parser("power", help="settled supply power after start-up")
    power.add_argument("file")
    power.add_argument("--window", type=float, default=1e-6)
    power.add_argument("--drift", type=float, default=1.0, help="largest change between windows, per cent")
    power.add_argument("--pilot", type=float, default=5e6)
    power.add_argument("--min-gain", type=float, default=-10.0, help="pilot gain at out, dB")
    power.set_defaults(run=command_power)

    step = sub.add_parser("step", help="ringing ratio after an input step")
    step.add_argument("file")
    step.add_argument("step_time", type=float)
    step.add_argument("frequency", type=float, nargs="?")
    step.add_argument("--frequency-from")
    step.set_defaults(run=command_step)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except InputError as error:
        print(f"measure.py {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
