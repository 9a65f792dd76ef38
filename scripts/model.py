#!/usr/bin/env python3
"""Rufion Verilog-A model"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "spice"))
from measure import InputError, bandpass_figures, first_column, read_table, thd  # noqa: E402
from gen_vdta import CELLS  # noqa: E402
import ngspice_runner  # noqa: E402

TOP = os.path.join(ROOT, "spice", "rufion.sp")
TRIM_SEARCH = os.path.join(ROOT, "benches", "trim_search.inc")
AC_BENCH = os.path.join(ROOT, "benches", "ac.sp")
OSDI = os.path.join(ROOT, "build", "model", "rufion_unit.osdi")
MODULE = "rufion_unit"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ss_hot_rc_low")
RECORD_INPUTS = ("spice", "benches", "layout", "model", "signoff", "records", "scripts",
                 ":(exclude)signoff/pending")
BIAS_CELLS = ("rufion_ref", "rufion_mirrors")
LARGE_SIGNAL_V = 0.6
RAMP_S = 100e-6
RAMP_EDGE_S = 1e-6
RAMP_START_S = 2 * RAMP_EDGE_S + RAMP_S + 1e-6
SWEEP_POINTS = 121
LOW_HZ = 1e5
CONTROL_HEAD = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                "option numdgt=8"]


class ModelError(Exception):
    pass


class NoPeak(ModelError):
    pass


class Unfit(ModelError):
    """A unit whose measured curves break the model's premises."""


# Netlist text

def logical_lines(path):
    """Lines of a SPICE file with continuations joined and inline comments cut."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: file not found")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].split("$")[0].strip()
            else:
                lines.append(line)
    return lines


def subcircuit_body(path, name):
    """Ports and body lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise ModelError(f"{path}: no subcircuit {name}")


def instance_nodes(line):
    """Nodes and cell of an X line, without its parameters and comment."""
    words = [word for word in line.split("$")[0].split() if "=" not in word]
    return words[1:-1], words[-1].lower()


def mirror_ports():
    path = os.path.join(ROOT, "spice", "rufion_mirrors.sp")
    ports, _ = subcircuit_body(path, "rufion_mirrors")
    return ports


def top_wiring():
    """Mirror-bank port on each top-level net, the port feeding each VDTA, buffer and lead."""
    _, body = subcircuit_body(TOP, "rufion")
    nets, instances, lead = None, [], None
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith("x"):
            nodes, cell = instance_nodes(line)
            nodes = [node.lower() for node in nodes]
            if cell == "rufion_mirrors":
                nets = dict(zip(mirror_ports(), nodes))
            instances.append((cell, nodes))
            if words[0].upper() == "XMLEAD":
                lead = line.split("$")[0].split()
    if nets is None or lead is None:
        raise ModelError(f"{TOP}: no mirror bank or no XMLEAD lead diode")
    port_of = {net: port for port, net in nets.items() if port not in ("vdd", "vss")}
    feeds = {}
    for cell, nodes in instances:
        if cell in CELLS:
            feeds[cell] = port_of[nodes[cell_ports(cell).index("ib")]]
        elif cell == "rufion_buffer":
            feeds[cell] = port_of[nodes[2]]
    feeds["lead"] = port_of[lead[1].lower()]
    missing = [cell for cell in list(CELLS) + ["rufion_buffer"] if cell not in feeds]
    if missing:
        raise ModelError(f"{TOP}: no bias net found for {', '.join(missing)}")
    return nets, feeds, lead


# Characterisation deck

def code_drive(code):
    """Trim drive resistors for one code, as the benches' trim search sets them."""
    lines = []
    for bit in range(3):
        level = (code >> bit) & 1
        lines.append(f"rt{bit}h trim{bit} vdd {1 + 1e9 * (1 - level):g}")
        lines.append(f"rt{bit}l trim{bit} 0 {1 + 1e9 * level:g}")
    return lines


def cell_ports(cell):
    return CELLS[cell]["ports"].split()


def characterisation_deck(header, netlist, code, frequency, listings):
    """Every VDTA on its own mirror output, inputs and outputs held at vcm by E sources."""
    nets, feeds, lead = top_wiring()
    lead_nodes = {"vss": "0", nets[feeds["lead"]]: "lead_in"}
    lead_line = " ".join([lead[0], *[lead_nodes.get(node.lower(), node) for node in lead[1:5]],
                          *lead[5:]])
    mirror = " ".join({"vdd": "vdd", "vss": "0"}.get(port, port) for port in mirror_ports())
    lines = [
        "Rufion model characterisation, every VDTA on its own mirror output",
        f".include {header}",
        f".include {netlist}",
        "vsupply vdd 0 dc {vdd}",
        *code_drive(code),
        "",
        "* bias blocks",
        "xref trim0 trim1 trim2 nref pref vdd 0 rufion_ref",
        f"xmir {mirror} rufion_mirrors",
        "ehold hold 0 vcm 0 1",
        "ivcmtest 0 vcm dc 0 ac 0",
        f"vmsf {feeds['rufion_buffer']} sf_in dc 0",
        "xbuf hold buffer_out sf_in vdd 0 rufion_buffer",
        "cbuffer buffer_out 0 2p",
        f"vmlead {feeds['lead']} lead_in dc 0",
        lead_line,
        "",
        "* drive controls",
        "vdiff dctl dsweep dc 0 ac 0",
        "vcommon cctl 0 dc 0 ac 0",
        "bplus pctl 0 v = v(cctl) + 0.5 * v(dctl)",
        "bminus mctl 0 v = v(cctl) - 0.5 * v(dctl)",
        "vzdrive zctl zsweep dc 0 ac 0",
        "* The large-signal sweeps are slow ramps in one transient, because a DC sweep of these",
        "* E sources in the kit's HSPICE mode took about a second a point.",
        f"vdsweep dsweep 0 dc 0 pwl(0 0 {RAMP_EDGE_S:g} {-LARGE_SIGNAL_V:g} "
        f"{RAMP_EDGE_S + RAMP_S:g} {LARGE_SIGNAL_V:g} {2 * RAMP_EDGE_S + RAMP_S:g} 0)",
        f"vzsweep zsweep 0 dc 0 pwl(0 0 {RAMP_START_S:g} 0 {RAMP_START_S + RAMP_EDGE_S:g} "
        f"{-LARGE_SIGNAL_V:g} {RAMP_START_S + RAMP_EDGE_S + RAMP_S:g} {LARGE_SIGNAL_V:g} "
        f"{RAMP_START_S + 2 * RAMP_EDGE_S + RAMP_S:g} 0)",
        "vxdrive xctl 0 dc 0 ac 0",
    ]
    for cell in CELLS:
        tag = cell.replace("rufion_vdta_", "")
        port_nets = []
        for port in cell_ports(cell):
            if port in ("vdd", "vss", "vcm"):
                port_nets.append({"vdd": "vdd", "vss": "0", "vcm": "vcm"}[port])
            elif port == "ib":
                port_nets.append(f"{tag}_ib")
            else:
                port_nets.append(f"{tag}_{port}")
        lines += [
            "",
            f"* {cell}",
            f"vm{tag} {feeds[cell]} {tag}_ib dc 0",
            f"e{tag}vp {tag}_vp hold pctl 0 1",
            f"e{tag}vn {tag}_vn hold mctl 0 1",
            f"e{tag}z {tag}_z hold zctl 0 1",
            f"e{tag}xn {tag}_xn hold xctl 0 1",
        ]
        if "xp" in cell_ports(cell):
            lines.append(f"e{tag}xp {tag}_xp hold xctl 0 1")
        lines.append(f"x{tag} {' '.join(port_nets)} {cell}")

    probes = []
    for cell in CELLS:
        tag = cell.replace("rufion_vdta_", "")
        for source in ("vp", "vn", "z", "xn") + (("xp",) if "xp" in cell_ports(cell) else ()):
            probes.append(f"e{tag}{source}#branch")
    lines += [
        "",
        *CONTROL_HEAD,
        "",
        "* bias currents and vcm",
        "op",
        *[f"let bias_{name} = {vector}" for name, vector in
          (("k1_a", "vmk1#branch"), ("k2_a", "vmk2#branch"), ("bq_a", "vmbq#branch"),
           ("sf_a", "vmsf#branch"), ("lead_a", "vmlead#branch"), ("vcm_v", "v(vcm)"))],
        *[f"echo \"bias_{name} = $&bias_{name}\"" for name in
          ("k1_a", "k2_a", "bq_a", "sf_a", "lead_a", "vcm_v")],
        "destroy all",
    ]
    for run, source in (("diff", "vdiff"), ("common", "vcommon"), ("z", "vzdrive"), ("x", "vxdrive")):
        lines += ["", f"* small signal, {source} driven", f"alter @{source}[acmag] = 1"]
        for label, point in (("low", LOW_HZ), ("fc", frequency)):
            lines.append(f"ac lin 1 {point:.6g} {point:.6g}")
            for probe in probes:
                for part in ("real", "imag"):
                    lines.append(f"let point = {part}({probe})")
                    lines.append(f"echo \"ac_{run}_{label}_{part}_{probe} = $&point\"")
            lines.append("destroy all")
        lines.append(f"alter @{source}[acmag] = 0")
    lines += ["", "* vcm output impedance", "alter @ivcmtest[acmag] = 1"]
    for label, point in (("low", LOW_HZ), ("fc", frequency)):
        lines += [f"ac lin 1 {point:.6g} {point:.6g}",
                  "let point = real(v(vcm))", f"echo \"vcm_{label}_real = $&point\"",
                  "let point = imag(v(vcm))", f"echo \"vcm_{label}_imag = $&point\"",
                  "destroy all"]
    lines.append("alter @ivcmtest[acmag] = 0")
    lines += [
        "",
        "* large signal, both ramps",
        f"tran {RAMP_S / 400:g} {RAMP_START_S + 2 * RAMP_EDGE_S + RAMP_S:g}",
        f"wrdata {listings['ramps']} v(dsweep) v(zsweep) {' '.join(probes)}",
        "destroy all",
    ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Model parameters

def echoed_values(output):
    values = {}
    for match in re.finditer(r"^(\S+) = (\S+)\s*$", output, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values


def admittance(values, run, probe, point="fc"):
    """Complex branch current of one probe in one AC run, at the low point or at fc."""
    key = f"ac_{run}_{point}_real_{probe}".lower()
    other = f"ac_{run}_{point}_imag_{probe}".lower()
    if key not in values or other not in values:
        raise ModelError(f"characterisation printed no {key}")
    return complex(values[key], values[other])


def one_pole(transfer, frequency, where):
    """gm and pole frequency of a one-pole transconductance that matches transfer at frequency."""
    lag = -math.atan2(transfer.imag, transfer.real)
    if not 0 < lag < math.pi / 4:
        raise Unfit(f"{where}: lag of {math.degrees(lag):.3g} degrees at {frequency:.4g} Hz "
                         f"is not a small excess phase")
    return abs(transfer) / math.cos(lag), frequency / math.tan(lag)


def large_signal(table, probe, sign, gm, where):
    """Overdrive of the tanh curve whose third-order term matches the unit's below its clip."""
    sweep = first_column(table)
    current = sign * table[probe.lower()]
    if current[-1] <= current[0]:
        raise Unfit(f"{where}: the large-signal curve does not rise")
    middle = len(sweep) // 2
    centre = current[middle + 1] - current[middle - 1]
    ends = min(current[1] - current[0], current[-1] - current[-2]) * 2
    if ends > 0.2 * centre:
        raise Unfit(f"{where}: the unit clips on neither side within {LARGE_SIGNAL_V:g} V")

    # The units clip on the fold current at a knee of full scale over gm. Fit the odd part's cubic
    # term within half the knee, since THD at the filter's signal levels follows it, and take the
    # knee itself where the unit stays straight up to its clip.
    knee = full_scale(table, probe, sign) / gm
    odd = (current - current[::-1]) / 2
    near = (sweep > 0) & (sweep <= 0.5 * knee)
    if np.count_nonzero(near) >= 4:
        basis = np.vstack([sweep[near], sweep[near] ** 3, sweep[near] ** 5]).T
        linear, cubic, _ = np.linalg.lstsq(basis, odd[near], rcond=None)[0]
        if linear > 0 and cubic * (0.5 * knee) ** 2 < -1e-3 * linear:
            return max(math.sqrt(linear / (-3 * cubic)), knee)
    return knee


def full_scale(table, probe, sign):
    """Largest current that the unit gives either way over the sweep."""
    current = sign * table[probe.lower()]
    return (float(np.max(current)) - float(np.min(current))) / 2


def sweep_window(ramps, drive, start):
    """One ramp of the transient, put on an even grid of its drive voltage."""
    time = first_column(ramps)
    inside = (time >= start) & (time <= start + RAMP_S)
    voltage = ramps[drive][inside]
    if len(voltage) < SWEEP_POINTS or np.any(np.diff(voltage) <= 0):
        raise ModelError(f"the {drive} ramp holds {len(voltage)} rising points")
    if voltage[0] > -LARGE_SIGNAL_V * 0.999 or voltage[-1] < LARGE_SIGNAL_V * 0.999:
        raise ModelError(f"the {drive} ramp spans {voltage[0]:.4g} to {voltage[-1]:.4g} V")
    grid = np.linspace(-LARGE_SIGNAL_V, LARGE_SIGNAL_V, SWEEP_POINTS)
    table = {"sweep": grid}
    for name, values in ramps.items():
        if name.endswith("#branch"):
            table[name] = np.interp(grid, voltage, values[inside])
    return table


def unit_parameters(values, tables, frequency):
    """Model parameters of every unit of every VDTA, from the characterisation's results."""
    omega = 2 * math.pi * frequency
    cells = {}
    for cell, spec in CELLS.items():
        tag = cell.replace("rufion_vdta_", "")
        units = spec["units"]
        x_units = [unit for unit in units if unit[3] != "z"]

        # Z unit from the differential drive, input capacitance from both drives
        gm_z, fp_z = one_pole(admittance(values, "diff", f"e{tag}z#branch"), frequency, f"{cell} Z")
        # A differential drive of 1 V moves each gate by 0.5 V, a common one by 1 V.
        pins = (("vp", 0.5), ("vn", -0.5))
        ccm = sum((-admittance(values, "common", f"e{tag}{pin}#branch")).imag
                  for pin, _ in pins) / 2 / omega
        loaded = sum((-admittance(values, "diff", f"e{tag}{pin}#branch") / level).imag
                     for pin, level in pins) / 2 / omega
        cdiff = (loaded - ccm) / 2
        y_z = -admittance(values, "z", f"e{tag}z#branch")
        g_z = -admittance(values, "z", f"e{tag}z#branch", "low").real
        cout_z = y_z.imag / omega - len(x_units) * (cdiff + ccm)
        vov_z = large_signal(tables["diff"], f"e{tag}z#branch", 1, gm_z, f"{cell} Z")
        result = {"z": {"gm": gm_z, "fp": fp_z, "cdiff": cdiff, "ccm": ccm, "cout": cout_z,
                        "gout": g_z, "vov": vov_z,
                        "clip": full_scale(tables["diff"], f"e{tag}z#branch", 1)}}

        # X units from the z drive, outputs from the x drive
        for port, sign in (("xn", -1), ("xp", 1)):
            sharing = [unit for unit in x_units if unit[3] == port]
            if not sharing:
                continue
            probe = f"e{tag}{port}#branch"
            gm_x, fp_x = one_pole(sign * admittance(values, "z", probe), frequency, f"{cell} {port}")
            y_x = -admittance(values, "x", probe)
            g_x = -admittance(values, "x", probe, "low").real
            vov_x = large_signal(tables["z"], probe, sign, gm_x, f"{cell} {port}")
            clip_x = full_scale(tables["z"], probe, sign)
            count = len(sharing)
            for unit in sharing:
                result[unit[0]] = {"gm": gm_x / count, "fp": fp_x, "cdiff": cdiff, "ccm": ccm,
                                   "cout": y_x.imag / omega / count, "gout": g_x / count,
                                   "vov": vov_x, "clip": clip_x / count}
        for name, unit in result.items():
            if min(unit["cout"], unit["gout"], unit["cdiff"], unit["ccm"]) < 0:
                raise Unfit(f"{cell} unit {name}: negative capacitance or conductance {unit}")
        cells[cell] = result
    return cells


# Model filter

def model_cells(parameters, k1_scale=1.0):
    """Model VDTA subcircuits, wired from the same unit lists as the transistor cells."""
    lines = []
    for cell, spec in CELLS.items():
        ports = spec["ports"]
        lines += ["", f"* {cell} as model units", f".subckt {cell}_model {ports}"]
        lines.append("rib ib vss 1e9")
        for name, inp, inn, dest in spec["units"]:
            unit = dict(parameters[cell][name])
            if cell == "rufion_vdta_k1" and dest == "z":
                unit["gm"] *= k1_scale
            lines.append(f"n{name} {inp} {inn} {dest} vcm vss {cell}_{name}")
            lines.append(f".model {cell}_{name} {MODULE} gm={unit['gm']:.6g} vov={unit['vov']:.6g} "
                         f"gout={unit['gout']:.6g} cdiff={unit['cdiff']:.6g} ccm={unit['ccm']:.6g} "
                         f"cout={unit['cout']:.6g} "
                         f"fp={unit['fp']:.6g}")
        lines.append(f".ends {cell}_model")
    return lines


def model_filter(parameters, bias, k1_scale=1.0, leads=True):
    """rufion.sp with model VDTAs and the bias blocks' measured outputs, leads shorted on request."""
    ports, body = subcircuit_body(TOP, "rufion")
    nets, feeds, _ = top_wiring()
    kept, dropped_nets = [], set()
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            kept.append(line)
            continue
        if words[0].lower().startswith("x"):
            nodes, cell = instance_nodes(line)
            if cell in BIAS_CELLS:
                dropped_nets.update(node.lower() for node in nodes)
                continue
            if cell in CELLS:
                line = re.sub(rf"\b{cell}\b", f"{cell}_model", line)
            if not leads and words[0].upper().startswith("XQL"):
                line = f"r{words[0].lower()} {nodes[0]} {nodes[2]} 1e-3"
        kept.append(line)

    # nets left with wire loads alone
    used = set()
    for line in kept:
        words = line.split("$")[0].split()
        if words and not words[0].startswith("*") and not words[0].lower().startswith("c"):
            used.update(word.lower() for word in words[1:] if "=" not in word)
    floating = dropped_nets - used - set(ports) - {"vss", "vdd"}
    final = []
    for line in kept:
        words = line.split()
        if words and words[0].lower().startswith("c") and words[1].lower() in floating:
            continue
        final.append(line)

    sources = [
        "* bias blocks' outputs as characterised",
        f"vmodel_vcm vcm_level vss dc {bias['vcm_v']:.6g}",
        f"rmodel_vcm vcm_level {nets['vcm']} {bias['vcm_ohm']:.6g}",
        f"cmodel_vcm {nets['vcm']} vss {bias['vcm_f']:.6g}",
        f"imodel_lead vdd {nets[feeds['lead']]} dc {bias['lead_a']:.6g}",
        f"imodel_sf vdd {nets[feeds['rufion_buffer']]} dc {bias['sf_a']:.6g}",
    ]
    lines = ["* Rufion model filter, generated by scripts/model.py from spice/rufion.sp",
             *model_cells(parameters, k1_scale), "",
             f".subckt rufion_model {' '.join(ports)}", *sources, *final, ".ends rufion_model"]
    return "\n".join(lines)


def bench_top(header, netlist, code, include):
    return [
        f".include {header}",
        f".include {netlist}",
        *include,
        "vsupply vdd 0 dc {vdd}",
        *code_drive(code),
    ]


def ac_bench(header, netlist, includes, cell, listing, search):
    """benches/ac.sp with the cells, the DUT cell and the listing of this run, so both filters
    see the same source, load and sweep."""
    with open(AC_BENCH) as handle:
        text = handle.read()
    swaps = [(".include ../spice/rufion.sp",
              "\n".join(f".include {path}" for path in (header, netlist, *includes))),
             (".include trim_search.inc", f".include {TRIM_SEARCH}" if search else ""),
             ("xdut in out trim0 trim1 trim2 vdd 0 rufion\n",
              f"xdut in out trim0 trim1 trim2 vdd 0 {cell}\n"),
             ("wrdata ac.txt vdb(out)", f"wrdata {listing} vdb(out)")]
    for old, new in swaps:
        if text.count(old) != 1:
            raise ModelError(f"{AC_BENCH}: expected one {old.strip()!r}")
        text = text.replace(old, new)
    return text


def model_ac_deck(header, netlist, filter_path, listing):
    return "\n".join(["Rufion model filter response", ".control", f"pre_osdi {OSDI}", ".endc",
                      *ac_bench(header, netlist, [filter_path], "rufion_model", listing,
                                False).splitlines()[1:], ""])


def model_thd_deck(header, netlist, filter_path, code, frequency, amplitudes, listing):
    """One transient per amplitude, each written to its own listing."""
    periods = 30
    settle = 20
    step = 1 / frequency / 100
    lines = [
        "Rufion model filter THD against amplitude",
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        *bench_top(header, netlist, code, [f".include {filter_path}"]),
        f"vsig src 0 dc 0.9 sin(0.9 0.005 {frequency:.6g})",
        "rsrc src in 1k",
        "xdut in out trim0 trim1 trim2 vdd 0 rufion_model",
        "cload out 0 2p",
        *CONTROL_HEAD,
    ]
    for index, amplitude in enumerate(amplitudes):
        lines += [
            f"alter @vsig[sin] = [ 0.9 {amplitude / 2:.6g} {frequency:.6g} ]",
            f"tran {step:.6g} {(periods + settle) / frequency:.6g} {settle / frequency:.6g} {step:.6g}",
            "linearize v(out)",
            f"wrdata {listing.format(index=index)} v(out)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transistor_ac_deck(header, netlist, listing):
    return ac_bench(header, netlist, [TOP], "rufion", listing, True)


# Runs

def response(path):
    try:
        table = read_table(path, ["vdb(out)"])
    except InputError as error:
        raise ModelError(str(error))
    try:
        return bandpass_figures(first_column(table), table["vdb(out)"])
    except InputError as error:
        raise NoPeak(f"{os.path.basename(path)}: {error}")


def trim_code(output):
    codes = re.findall(r"^trim_code = (\d+)\s*$", output, re.M)
    if not codes:
        raise ModelError("the transistor run printed no trim code")
    return int(codes[-1])


def characterise(header, netlist, workdir, code, frequency, name="characterise"):
    """Bias and unit parameters at one trim code, from the blocks in netlist."""
    listings = {"ramps": f"{name}_ramps.txt"}
    output = ngspice_runner.run(characterisation_deck(header, netlist, code, frequency, listings),
                                workdir, name, list(listings.values()))
    values = echoed_values(output)
    bias = {}
    for key in ("k1_a", "k2_a", "bq_a", "sf_a", "lead_a", "vcm_v"):
        if f"bias_{key}" not in values:
            raise ModelError(f"{name} printed no bias_{key}")
        bias[key] = values[f"bias_{key}"]
    # vcm as a resistor to its level with a capacitor to ground, from its admittance
    impedance = {}
    for label in ("low", "fc"):
        keys = (f"vcm_{label}_real", f"vcm_{label}_imag")
        if any(key not in values for key in keys):
            raise ModelError(f"{name} printed no vcm impedance")
        impedance[label] = complex(values[keys[0]], values[keys[1]])
    conductance = (1 / impedance["low"]).real
    capacitance = (1 / impedance["fc"]).imag / (2 * math.pi * frequency)
    if conductance <= 0 or capacitance <= 0:
        raise ModelError(f"{name}: vcm impedance {impedance} is not a resistor and a capacitor")
    bias["vcm_ohm"] = 1 / conductance
    bias["vcm_f"] = capacitance
    # the mirror outputs source current into the ammeters' positive ends
    for key in ("k1_a", "k2_a", "bq_a", "sf_a", "lead_a"):
        bias[key] = abs(bias[key])
    try:
        ramps = read_table(os.path.join(workdir, listings["ramps"]), ["v(dsweep)", "v(zsweep)"])
    except InputError as error:
        raise ModelError(str(error))
    ramps = {key.lower(): value for key, value in ramps.items()}
    tables = {"diff": sweep_window(ramps, "v(dsweep)", RAMP_EDGE_S),
              "z": sweep_window(ramps, "v(zsweep)", RAMP_START_S + RAMP_EDGE_S)}
    return bias, unit_parameters(values, tables, frequency)


def write_filter(workdir, parameters, bias, name="rufion_model.sp", k1_scale=1.0, leads=True):
    path = os.path.join(workdir, name)
    with open(path, "w") as handle:
        handle.write(model_filter(parameters, bias, k1_scale, leads) + "\n")
    return path


def model_response(header, netlist, workdir, parameters, bias, code, name="model_ac", k1_scale=1.0,
                   leads=True):
    filter_path = write_filter(workdir, parameters, bias, f"{name}_filter.sp", k1_scale, leads)
    listing = f"{name}.txt"
    ngspice_runner.run(model_ac_deck(header, netlist, filter_path, listing), workdir, name, [listing])
    return response(os.path.join(workdir, listing))


def print_parameters(parameters, bias):
    print(f"bias: k1 {bias['k1_a'] * 1e6:.4g} uA, k2 {bias['k2_a'] * 1e6:.4g} uA, "
          f"bq {bias['bq_a'] * 1e6:.4g} uA, buffer {bias['sf_a'] * 1e6:.4g} uA, "
          f"lead {bias['lead_a'] * 1e6:.4g} uA, vcm {bias['vcm_v']:.4g} V through "
          f"{bias['vcm_ohm'] / 1e3:.4g} kohm with {bias['vcm_f'] * 1e12:.4g} pF", flush=True)
    for cell, units in parameters.items():
        for name, unit in units.items():
            print(f"{cell} {name}: gm {unit['gm'] * 1e6:.4g} uS, vov {unit['vov'] * 1e3:.4g} mV, "
                  f"clips at {unit['clip'] * 1e6:.4g} uA, "
                  f"gout {unit['gout'] * 1e6:.4g} uS, cdiff {unit['cdiff'] * 1e15:.4g} fF, "
                  f"ccm {unit['ccm'] * 1e15:.4g} fF, "
                  f"cout {unit['cout'] * 1e15:.4g} fF, fp {unit['fp'] / 1e6:.4g} MHz", flush=True)


def stage_ratio(units, cell):
    """gm of a cell's Z unit over the sum of its X- units' gm."""
    spec = CELLS[cell]["units"]
    minus = sum(units[name]["gm"] for name, _, _, dest in spec if dest == "xn")
    return units["z"]["gm"] / minus


def loop_product(parameters):
    """k1 k2 gm5/gm6 of the model, with the k ratios from the units' gm."""
    bq = parameters["rufion_vdta_bq"]
    return (stage_ratio(parameters["rufion_vdta_k1"], "rufion_vdta_k1")
            * stage_ratio(parameters["rufion_vdta_k2"], "rufion_vdta_k2")
            * bq["z"]["gm"] / bq["n"]["gm"])


def environment():
    return ngspice_runner.environment()[:3]


def require_osdi():
    if not os.path.isfile(OSDI):
        raise ModelError(f"{OSDI} is missing, build it with make model")


# Bench and records

def trimmed(header, netlist, workdir):
    """Trim code from the transistors' search, and their response at the corner."""
    print("model: transistor response with the trim search", flush=True)
    output = ngspice_runner.run(transistor_ac_deck(header, netlist, "transistor_ac.txt"), workdir,
                                "transistor_ac", ["transistor_ac.txt"])
    code = trim_code(output)
    transistors = response(os.path.join(workdir, "transistor_ac.txt"))
    print(f"model: trim code {code}, transistors peak at {transistors['fc'] / 1e6:.4g} MHz",
          flush=True)
    return code, transistors


def command_bench(args):
    header, netlist, workdir = environment()
    require_osdi()
    code, transistors = trimmed(header, netlist, workdir)
    print("model: characterising the blocks", flush=True)
    bias, parameters = characterise(header, netlist, workdir, code, transistors["fc"])
    print_parameters(parameters, bias)
    print("model: model filter response", flush=True)
    model = model_response(header, netlist, workdir, parameters, bias, code)
    error = abs(model["fc"] - transistors["fc"]) / transistors["fc"] * 100
    print(f"trim_code = {code}")
    print(f"transistor_fc_mhz = {transistors['fc'] / 1e6:.5g}")
    print(f"transistor_q = {transistors['q']:.5g}")
    print(f"fc_mhz = {model['fc'] / 1e6:.5g}")
    print(f"q = {model['q']:.5g}")
    print(f"q_error_pct = {abs(model['q'] - transistors['q']) / transistors['q'] * 100:.4g}")
    print(f"loop_product = {loop_product(parameters):.4g}")
    print(f"unit_gm_us = {parameters['rufion_vdta_bq']['z']['gm'] * 1e6:.5g}")
    print(f"fc_error_pct = {error:.4g}")


def provenance(args):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    # Only the sources that a record simulates count, so an edited document does not mark it.
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                            *RECORD_INPUTS], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    corner = ngspice_runner.corner("unknown")
    return [f"# command: {args.record_command}",
            f"# commit: {commit}{' with uncommitted changes' if dirty else ''}",
            f"# corner: {corner}",
            f"# made: {datetime.date.today().isoformat()}"]


def write_record(path, head, columns, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(head) + "\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    print(f"model: wrote {path}", flush=True)


def record_path(args, kind):
    corner = ngspice_runner.corner("unknown")
    return os.path.join(args.records, f"model_{kind}_{corner}.csv")


def code_response(header, netlist, workdir, code, frequency):
    """Model response at one code, characterised again at the model's fc where the guess was far."""
    for _ in range(2):
        print(f"model: code {code}, characterising at {frequency / 1e6:.4g} MHz", flush=True)
        bias, parameters = characterise(header, netlist, workdir, code, frequency,
                                        name=f"characterise_{code}")
        model = model_response(header, netlist, workdir, parameters, bias, code,
                               name=f"model_ac_{code}")
        close = abs(model["fc"] - frequency) < 0.03 * frequency
        frequency = model["fc"]
        if close:
            break
    return model, bias, parameters


def command_codes(args):
    """fc and Q of the model over the 8 trim codes, each code characterised on its own."""
    header, netlist, workdir = environment()
    require_osdi()
    rows = []
    failures = []
    frequency = 5e6
    for code in range(8):
        # Record a code whose units the model cannot fit or whose filter shows no peak, and go on.
        try:
            model, bias, parameters = code_response(header, netlist, workdir, code, frequency)
        except (NoPeak, Unfit) as error:
            print(f"model: code {code} gave no response figures: {error}", flush=True)
            failures.append(f"# code {code}: no figures, {error}")
            rows.append((code, math.nan, math.nan, math.nan, math.nan))
            continue
        # guess the next code's fc from the last step
        previous = [row[1] for row in rows if math.isfinite(row[1])]
        step = model["fc"] / previous[-1] / 1e6 if previous else 1.0
        rows.append((code, model["fc"] / 1e6, model["q"], loop_product(parameters),
                     parameters["rufion_vdta_bq"]["z"]["gm"] * 1e6))
        frequency = model["fc"] * step
        print(f"code_{code}_fc_mhz = {model['fc'] / 1e6:.5g}")
        print(f"code_{code}_q = {model['q']:.5g}")
    if len(failures) == len(rows):
        raise ModelError("no code gave response figures")
    head = provenance(args) + ["# source: model, units characterised on the extracted VDTAs "
                               "and mirror bank at each code, the rest schematic"] + failures
    write_record(record_path(args, "codes"), head, ["code", "fc_mhz", "q", "loop_product", "gm5_us"],
                 rows)


def command_thd(args):
    """THD of the model against input amplitude at its own fc, at the trimmed code."""
    header, netlist, workdir = environment()
    require_osdi()
    code, transistors = trimmed(header, netlist, workdir)
    bias, parameters = characterise(header, netlist, workdir, code, transistors["fc"])
    model = model_response(header, netlist, workdir, parameters, bias, code)
    frequency = model["fc"]
    amplitudes = [float(value) * 1e-3 for value in args.amplitudes_mvpp.split(",")]
    filter_path = os.path.join(workdir, "model_ac_filter.sp")
    listing = "model_thd_{index}.txt"
    print(f"model: THD at {frequency / 1e6:.4g} MHz over {len(amplitudes)} amplitudes", flush=True)
    ngspice_runner.run(model_thd_deck(header, netlist, filter_path, code, frequency, amplitudes,
                                      listing), workdir, "model_thd",
                       [listing.format(index=index) for index in range(len(amplitudes))])
    rows = []
    for index, amplitude in enumerate(amplitudes):
        try:
            table = read_table(os.path.join(workdir, listing.format(index=index)), ["v(out)"])
            value = thd(first_column(table), table["v(out)"], frequency)
        except InputError as error:
            raise ModelError(str(error))
        rows.append((amplitude * 1e3, value))
        print(f"thd_{amplitude * 1e3:.0f}mvpp_pct = {value:.4g}")
    head = provenance(args) + [f"# source: model at trim code {code}, fc {frequency / 1e6:.5g} MHz, "
                               "units characterised on the extracted VDTAs and mirror bank, "
                               "buffer, leads and passives from the kit"]
    write_record(record_path(args, "thd"), head, ["amplitude_mvpp", "thd_pct"], rows)


def command_loop(args):
    """Q of the model against the loop product, set through k1's Z-unit gm."""
    header, netlist, workdir = environment()
    require_osdi()
    code, transistors = trimmed(header, netlist, workdir)
    bias, parameters = characterise(header, netlist, workdir, code, transistors["fc"])
    nominal = loop_product(parameters)
    rows = []
    for target in [float(value) for value in args.products.split(",")]:
        scale = target / nominal
        model = model_response(header, netlist, workdir, parameters, bias, code,
                               name=f"model_loop_{target:.2f}", k1_scale=scale)
        rows.append((target, scale, model["fc"] / 1e6, model["q"]))
        print(f"loop_{target:.2f}_q = {model['q']:.5g}")
    head = provenance(args) + [f"# source: model at trim code {code}, loop product set by scaling "
                               f"k1 (nominal {nominal:.4g}), units characterised on the extracted "
                               "VDTAs and mirror bank"]
    write_record(record_path(args, "loop"), head, ["loop_product", "k1_scale", "fc_mhz", "q"], rows)


def command_phase(args):
    """fc and Q of the model with and without the units' excess phase and the leads."""
    header, netlist, workdir = environment()
    require_osdi()
    code, transistors = trimmed(header, netlist, workdir)
    bias, parameters = characterise(header, netlist, workdir, code, transistors["fc"])
    print_parameters(parameters, bias)
    model = model_response(header, netlist, workdir, parameters, bias, code)
    # Move every pole far above the band to take the excess phase out.
    ideal = {cell: {name: dict(unit, fp=1e13) for name, unit in units.items()}
             for cell, units in parameters.items()}
    flat = model_response(header, netlist, workdir, ideal, bias, code, name="model_ac_no_phase")
    # Short the leads as well for the filter that ideal units would make.
    bare = model_response(header, netlist, workdir, ideal, bias, code, name="model_ac_ideal",
                          leads=False)
    print(f"trim_code = {code}")
    print(f"transistor_fc_mhz = {transistors['fc'] / 1e6:.5g}")
    print(f"transistor_q = {transistors['q']:.5g}")
    print(f"fc_mhz = {model['fc'] / 1e6:.5g}")
    print(f"q = {model['q']:.5g}")
    print(f"no_phase_fc_mhz = {flat['fc'] / 1e6:.5g}")
    print(f"no_phase_q = {flat['q']:.5g}")
    print(f"phase_fc_pct = {(model['fc'] - flat['fc']) / flat['fc'] * 100:.4g}")
    print(f"phase_q_pct = {(model['q'] - flat['q']) / flat['q'] * 100:.4g}")
    print(f"ideal_fc_mhz = {bare['fc'] / 1e6:.5g}")
    print(f"ideal_q = {bare['q']:.5g}")
    print(f"residual_fc_pct = {(model['fc'] - bare['fc']) / bare['fc'] * 100:.4g}")
    print(f"residual_q_pct = {(model['q'] - bare['q']) / bare['q'] * 100:.4g}")


def read_record(path):
    """Comment lines and rows of a record written by write_record."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: file not found")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    head = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#")]
    if len(body) < 2:
        raise ModelError(f"{path}: no rows")
    columns = body[0].split(",")
    rows = []
    for line in body[1:]:
        fields = line.split(",")
        if len(fields) != len(columns):
            raise ModelError(f"{path}: row {line!r} does not match {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}: not a number in {line!r}")
    return head, columns, rows


REPORTS = {
    "codes": ("Centre frequency and Q over the trim codes", ["code", "fc_mhz", "q", "loop_product"]),
    "thd": ("THD against input amplitude at fc", ["amplitude_mvpp", "thd_pct"]),
    "loop": ("Q against the loop product, set through k1", ["loop_product", "fc_mhz", "q"]),
}


def command_report(args):
    """Markdown tables of every record in the records folder, with their provenance."""
    out = ["# Model records", "",
           "Generated by `python3 scripts/model.py report` from the records that "
           "`make model-codes`, `make model-thd` and `make model-loop` write in build/records/. "
           "Every figure comes from the Verilog-A model, with its units characterised on the "
           "extracted VDTAs and mirror bank at the corner named, and the leads, passives and "
           "buffer from the kit.", ""]
    missing = []
    for kind, (title, shown) in REPORTS.items():
        out += [f"## {title}", ""]
        for corner in CORNERS:
            path = os.path.join(args.records, f"model_{kind}_{corner}.csv")
            if not os.path.isfile(path):
                missing.append(path)
                out += [f"No record at {corner}: {os.path.relpath(path, ROOT)} was not made.", ""]
                continue
            head, columns, rows = read_record(path)
            index = [columns.index(name) for name in shown]
            notes = [line for line in head if line.startswith("code ")]
            head = [line for line in head if not line.startswith(("corner", "code "))]
            out += [f"{corner}, " + ", ".join(head) + ("." if not notes else
                    ". " + " ".join(f"At {note}." for note in notes)),
                    "", "| " + " | ".join(shown) + " |", "|" + "---|" * len(shown)]
            out += ["| " + " | ".join(f"{row[i]:.4g}" if math.isfinite(row[i]) else "no peak"
                                      for i in index) + " |" for row in rows]
            out.append("")
    os.makedirs(os.path.dirname(args.output), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("\n".join(out))
    print(f"model: wrote {args.output}", flush=True)
    if missing:
        raise ModelError(f"{len(missing)} records missing: {', '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default=os.path.join(ROOT, "build", "records"))
    parser.add_argument("--record-command", default="python3 scripts/model.py")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("bench", help="model against transistors at one corner").set_defaults(
        run=command_bench)
    sub.add_parser("codes", help="fc and Q over the trim codes").set_defaults(run=command_codes)
    distortion = sub.add_parser("thd", help="THD against amplitude")
    distortion.add_argument("--amplitudes-mvpp", default="10,20,50,100,150,200,300,400")
    distortion.set_defaults(run=command_thd)
    loop = sub.add_parser("loop", help="Q against the loop product")
    loop.add_argument("--products", default="0.3,0.35,0.4,0.45,0.5,0.55,0.6")
    loop.set_defaults(run=command_loop)
    sub.add_parser("phase", help="model with and without excess phase").set_defaults(
        run=command_phase)
    report = sub.add_parser("report", help="tables of the records")
    report.add_argument("--output", default=os.path.join(ROOT, "doc", "records", "model.md"))
    report.set_defaults(run=command_report)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (ModelError, ngspice_runner.RunError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
