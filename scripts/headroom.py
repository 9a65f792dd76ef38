#!/usr/bin/env python3
"""Rufion headroom over a signal period"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngspice_runner  # noqa: E402
from measure import InputError, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")
KIT_MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
KIT_PREFIX = "sky130_fd_pr__"
TOP = "rufion"
DUT = "xdut"
SEARCH_LOW_HZ = 2e6
SEARCH_HIGH_HZ = 12e6
POINTS_PER_PERIOD = 200
SETTLE_S = 2e-6


class HeadroomError(Exception):
    pass


# Netlist walk

def read_subcircuits(path):
    """Map each subcircuit in path to its (instance, cell) pairs, continuation lines joined."""
    if not os.path.isfile(path):
        raise HeadroomError(f"{path}: file not found")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise HeadroomError(f"{path}: .subckt without a name")
            current = words[1].lower()
            subcircuits[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise HeadroomError(f"{path}: {words[0]} has no cell")
            subcircuits[current].append((keyword, nodes[-1].lower()))
    return subcircuits


def collect_schematic(top, folder):
    """Read top's file and every block file below it from folder, in the order found."""
    subcircuits = {}
    files = []
    pending = [top]
    while pending:
        cell = pending.pop(0)
        if cell in subcircuits:
            continue
        path = os.path.join(folder, f"{cell}.sp")
        if not os.path.isfile(path):
            raise HeadroomError(f"no schematic for {cell} (looked for {path})")
        found = read_subcircuits(path)
        if cell not in found:
            raise HeadroomError(f"{path} does not define {cell}")
        files.append(path)
        subcircuits.update(found)
        for children in found.values():
            for _, child in children:
                if not child.startswith(KIT_PREFIX) and child not in subcircuits:
                    pending.append(child)
    return subcircuits, files


def judged_devices(subcircuits, cell, prefix):
    """Paths and models of every XM kit MOSFET below cell."""
    if cell not in subcircuits:
        raise HeadroomError(f"subcircuit {cell} not found")
    found = []
    for name, child in subcircuits[cell]:
        if child in KIT_MOSFETS:
            if name.startswith("xm"):
                found.append((f"{prefix}.{name}", child))
        elif child in subcircuits:
            found.extend(judged_devices(subcircuits, child, f"{prefix}.{name}"))
        elif not child.startswith(KIT_PREFIX):
            raise HeadroomError(f"{prefix}.{name}: cell {child} is not defined")
    return found


def netlist_differences(schematic, supplied):
    """Cells whose XM devices differ between the schematic and the supplied netlist."""
    differing = []
    for cell, children in sorted(schematic.items()):
        if cell == TOP:
            continue
        ours = sorted(pair for pair in children if pair[1] in KIT_MOSFETS and pair[0].startswith("xm"))
        theirs = sorted(pair for pair in supplied.get(cell, [])
                        if pair[1] in KIT_MOSFETS and pair[0].startswith("xm"))
        if ours != theirs:
            differing.append(cell)
    return differing


def device_vector(path, model, parameter):
    return f"@m.{path}.m{model}[{parameter}]"


# Figures

def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise HeadroomError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        raise HeadroomError(f"{where}: {text}")
    return value


def read_operating_point(path, devices):
    """DC margin of every device, in volts, from 'vector = value' lines."""
    if not os.path.isfile(path):
        raise HeadroomError(f"{path}: file not found")
    values = {}
    pattern = re.compile(r"^\s*(@\S+)\s*=\s*(\S+)\s*$")
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = pattern.match(line)
            if match:
                values[match.group(1).lower()] = parse_number(match.group(2), f"{path}:{number}")
    return device_margins(devices, values, lambda vds, vdsat: abs(vds) - abs(vdsat),
                          f"{path}: no operating point for")


def read_waveforms(path, devices, period):
    """Smallest margin of every device over the last whole period of a wrdata file."""
    try:
        table = read_table(path)
    except InputError as error:
        raise HeadroomError(str(error))
    table = {name.lower(): values for name, values in table.items()}
    first = next(iter(table))
    if first != "time":
        raise HeadroomError(f"{path}: first column is {first}, not time")
    times = table["time"]
    if np.any(np.diff(times) <= 0):
        raise HeadroomError(f"{path}: time does not increase")
    if times[-1] - times[0] < period * (1 - 1e-6):
        raise HeadroomError(f"{path}: holds {times[-1] - times[0]:.4g} s, less than one period of "
                            f"{period:.4g} s")
    window = times >= times[-1] - period * (1 + 1e-9)
    return device_margins(devices, table,
                          lambda vds, vdsat: float(np.min(np.abs(vds[window]) - np.abs(vdsat[window]))),
                          f"{path}: no waveform for")


def device_margins(devices, found, margin, missing):
    """Apply margin to the vds and vdsat entries of every device, failing on a missing one."""
    margins = {}
    for device, model in devices:
        vds = found.get(device_vector(device, model, "vds").lower())
        vdsat = found.get(device_vector(device, model, "vdsat").lower())
        if vds is None or vdsat is None:
            raise HeadroomError(f"{missing} {device}")
        margins[device] = margin(vds, vdsat)
    return margins


def block_minimums(margins):
    blocks = {}
    for device, margin in margins.items():
        parts = device.split(".")
        block = parts[1] if len(parts) > 2 else parts[0]
        blocks[block] = min(blocks.get(block, margin), margin)
    return blocks


def worst_device(margins):
    if not margins:
        raise HeadroomError("no margins to judge")
    return min(sorted(margins), key=margins.get)


# Deck

def bench_deck(header, files, devices, trim_force, listing_op, listing_tran):
    vectors = []
    for device, model in devices:
        vectors.append(device_vector(device, model, "vds"))
        vectors.append(device_vector(device, model, "vdsat"))
    groups = [" ".join(vectors[start:start + 16]) for start in range(0, len(vectors), 16)]
    with open(os.path.join(ROOT, "benches", "trim_search.inc")) as handle:
        search = handle.read()

    lines = [
        "Rufion headroom over a signal period, schematic of the whole IP",
        f".include {header}",
        *[f".include {path}" for path in files],
        "vsupply vdd 0 dc {vdd}",
        "rt0h trim0 vdd 1e9", "rt0l trim0 0 1",
        "rt1h trim1 vdd 1e9", "rt1l trim1 0 1",
        "rt2h trim2 vdd 1e9", "rt2l trim2 0 1",
        f"vsig src 0 dc 0.9 ac 1 sin(0.9 0.025 {(SEARCH_LOW_HZ + SEARCH_HIGH_HZ) / 2:g})",
        "rsrc src in 1k",
        f"{DUT} in out trim0 trim1 trim2 vdd 0 {TOP}",
        "cload out 0 2p",
        search,
    ]
    # The trim search file sets the default last, so a forced code must follow it.
    if trim_force is not None:
        lines.append(f".param trim_force = {trim_force}")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "",
        "* find fc at the corner",
        f"ac dec 400 {SEARCH_LOW_HZ:g} {SEARCH_HIGH_HZ:g}",
        "meas ac fpk max_at vdb(out)",
        "set fsig = \"$&fpk\"",
        "echo \"signal_hz = $fsig\"",
        "destroy all",
        "",
        "* keep the judged vectors only",
        *[f"save {group}" for group in groups],
        "save v(xdut.vcm)",
        "",
        "* margins at the operating point",
        "op",
        "let vcm_v = v(xdut.vcm)",
        "echo \"vcm_v = $&vcm_v\"",
        f"print {groups[0]} > {listing_op}",
        *[f"print {group} >> {listing_op}" for group in groups[1:]],
        "",
        "* settle, then keep one whole period",
        "alter @vsig[sin] = [ 0.9 0.025 $fsig ]",
        "let period = 1 / $fsig",
        f"let tstep = period / {POINTS_PER_PERIOD}",
        f"let tstart = {SETTLE_S:g}",
        "let tstop = tstart + 1.05 * period",
        "tran $&tstep $&tstop $&tstart $&tstep",
        f"wrdata {listing_tran} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def echoed(output, name):
    matches = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.M)
    if not matches:
        raise HeadroomError(f"ngspice printed no {name}")
    return parse_number(matches[-1], name)


def main():
    try:
        header, netlist, workdir, _, trim_force = ngspice_runner.environment()

        # Devices are read by their schematic paths, which extraction renames.
        print(f"headroom: judging the schematic from {SPICE}, whatever netlist signoff supplies",
              flush=True)
        subcircuits, files = collect_schematic(TOP, SPICE)
        devices = judged_devices(subcircuits, TOP, DUT)
        if not devices:
            raise HeadroomError(f"no XM devices found below {TOP}")

        # compare with the netlist that signoff supplies
        differing = netlist_differences(subcircuits, read_subcircuits(netlist))
        if differing:
            print(f"headroom: note: the supplied netlist differs in {', '.join(differing)} "
                  f"(a layout renames devices), so these figures are the schematic's", flush=True)
        else:
            print("headroom: the supplied netlist holds the same devices", flush=True)
        if trim_force is not None:
            print(f"headroom: trim code forced to {trim_force}", flush=True)
        print(f"headroom: {len(devices)} devices in {len(files)} files, running ngspice", flush=True)

        listing_op = "headroom_op.txt"
        listing_tran = "headroom_tran.txt"
        output = ngspice_runner.run(
            bench_deck(header, files, devices, trim_force, listing_op, listing_tran), workdir,
            "headroom", [listing_op, listing_tran], log="headroom_ngspice.log")

        trim_code = echoed(output, "trim_code")
        signal_hz = echoed(output, "signal_hz")
        period = 1 / signal_hz
        vcm = echoed(output, "vcm_v")
        if not SEARCH_LOW_HZ * 1.01 < signal_hz < SEARCH_HIGH_HZ * 0.99:
            raise HeadroomError(f"the response peaks at {signal_hz:.4g} Hz, at the edge of the "
                                f"{SEARCH_LOW_HZ:g} to {SEARCH_HIGH_HZ:g} Hz sweep")

        print("headroom: judging the last period", flush=True)
        dc = read_operating_point(os.path.join(workdir, listing_op), devices)
        margins = read_waveforms(os.path.join(workdir, listing_tran), devices, period)

        print(f"trim_code = {trim_code:g}")
        print(f"signal_mhz = {signal_hz / 1e6:.5g}")
        print(f"vcm_v = {vcm:.5g}")
        for block, margin in sorted(block_minimums(margins).items()):
            print(f"margin_{block}_mv = {margin * 1e3:.4g}")
        worst_dc = worst_device(dc)
        print(f"margin_dc_mv = {dc[worst_dc] * 1e3:.4g}")
        print(f"worst device at dc: {worst_dc}")
        worst = worst_device(margins)
        print(f"worst device over the period: {worst}")
        print(f"margin_mv = {margins[worst] * 1e3:.4g}")
    except (HeadroomError, ngspice_runner.RunError, OSError) as error:
        print(f"headroom.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
