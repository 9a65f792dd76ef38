#!/usr/bin/env python3
"""Rufion headroom: smallest saturation margin of every XM device in the whole IP."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


class HeadroomError(Exception):
    pass


def read_subcircuits(paths):
    """Map each subcircuit name to its instance lines (name, cell), continuation lines joined."""
    subcircuits = {}
    current = None
    for path in paths:
        if not os.path.isfile(path):
            raise HeadroomError(f"{path}: file not found")
        with open(path) as handle:
            lines = []
            for raw in handle:
                line = raw.split("$")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                cell = [word for word in words[1:] if "=" not in word][-1].lower()
                subcircuits[current].append((keyword, cell))
    return subcircuits


def saturated_devices(subcircuits, cell, prefix):
    """Paths of every XM instance of a kit MOSFET below cell."""
    if cell not in subcircuits:
        raise HeadroomError(f"subcircuit {cell} not found")
    found = []
    for name, child in subcircuits[cell]:
        if child in KIT_DEVICES:
            if name.startswith("xm"):
                found.append((f"{prefix}.{name}", child))
        elif child in subcircuits:
            found.extend(saturated_devices(subcircuits, child, f"{prefix}.{name}"))
    return found


def bench_deck(header, netlist, devices, listing):
    vectors = []
    for path, model in devices:
        for parameter in ("vds", "vdsat"):
            vectors.append(f"@m.{path}.m{model}[{parameter}]")
    prints = []
    for start in range(0, len(vectors), 16):
        target = ">" if start == 0 else ">>"
        prints.append(f"print {' '.join(vectors[start:start + 16])} {target} {listing}")
    with open(os.path.join(ROOT, "benches", "trim_search.inc")) as handle:
        search = handle.read()
    return "\n".join([
        "Rufion headroom, operating point of the whole IP",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'rufion.sp')}",
        "vsupply vdd 0 dc {vdd}",
        "rt0h trim0 vdd 1e9", "rt0l trim0 0 1",
        "rt1h trim1 vdd 1e9", "rt1l trim1 0 1",
        "rt2h trim2 vdd 1e9", "rt2l trim2 0 1",
        "vsig src 0 dc 0.9 ac 1",
        "rsrc src in 1k",
        "xdut in out trim0 trim1 trim2 vdd 0 rufion",
        "cload out 0 2p",
        search,
        ".control",
        "set num_threads=1",
        "op",
        "let vcm_v = v(xdut.vcm)",
        "echo \"vcm_v = $&vcm_v\"",
        *prints,
        ".endc",
        ".end",
        "",
    ])


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"headroom.py: {missing} is not set", file=sys.stderr)
        return 1
    try:
        print("headroom: reading the netlists", flush=True)
        subcircuits = read_subcircuits([netlist, os.path.join(ROOT, "spice", "rufion.sp")])
        devices = saturated_devices(subcircuits, "rufion", "xdut")
        if not devices:
            raise HeadroomError("no XM devices found below rufion")
        print(f"headroom: {len(devices)} devices, running ngspice", flush=True)

        deck = os.path.join(workdir, "headroom.sp")
        listing = "headroom_op.txt"
        with open(deck, "w") as handle:
            handle.write(bench_deck(header, netlist, devices, listing))
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True,
                                text=True, timeout=1200)
        with open(os.path.join(workdir, "headroom_ngspice.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^Error|fatal", result.stdout + result.stderr, re.M):
            raise HeadroomError("ngspice failed, see headroom_ngspice.log")
        for line in result.stdout.splitlines():
            if line.startswith(("trim_code", "vcm_v")):
                print(line)

        values = {}
        with open(os.path.join(workdir, listing)) as handle:
            for line in handle:
                match = re.match(r"^\s*@m\.(\S+)\.m\S+\[(vds|vdsat)\]\s*=\s*(\S+)", line)
                if match:
                    values[(match.group(1), match.group(2))] = float(match.group(3))
        margins = {}
        for path, _ in devices:
            key = path.lower()
            if (key, "vds") not in values or (key, "vdsat") not in values:
                raise HeadroomError(f"no operating point for {path}")
            margins[path] = abs(values[(key, "vds")]) - abs(values[(key, "vdsat")])

        blocks = {}
        for path, margin in margins.items():
            block = path.split(".")[1]
            blocks[block] = min(blocks.get(block, margin), margin)
        for block, margin in sorted(blocks.items()):
            print(f"margin_{block}_mv = {margin * 1e3:.4g}")
        worst = min(margins, key=margins.get)
        print(f"worst device: {worst}")
        print(f"margin_mv = {margins[worst] * 1e3:.4g}")
    except (HeadroomError, OSError, subprocess.TimeoutExpired) as error:
        print(f"headroom.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
