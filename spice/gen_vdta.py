#!/usr/bin/env python3
"""VDTA netlist generator."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_high_po_0p69"

# device sizes, W and L in um, resistor lengths in um
INPUT = (12, 4)
TAIL = (8, 2)
HALF_TAIL = (4, 2)
FOLD = (40, 1)
FOLD_REPLICA_HALF = (23, 1)
FOLD_RES = 2
PCASC = (80, 0.35)
QUARTER_PCASC = (20, 0.35)
NMIRROR = (2, 2)
NCASC = (8, 0.5)
QUARTER_NCASC = (2, 0.5)
FOLD_REPLICA = (1.75, 1)
MIRROR_REPLICA = (0.42, 5)
PAIR_VDS_REPLICA = (0.42, 8)
PAIR_CASC = (2, 0.15)
THIRD_PAIR_CASC = (0.67, 0.15)
THIRD_INPUT = (4, 4)
SIXTH_TAIL = (2.67, 2)

# half-unit counts, every VDTA places two halves of the same unit per logical unit
PAIR_UNITS = 4
TAIL_UNITS = 4
FOLD_UNITS = 2
BRANCH_UNITS = 1

CELLS = {
    "rufion_vdta_k1": {
        "title": "folded-cascode VDTA with k1 = 1 (one Z and one X- unit)",
        "ports": "vp vn z xn vcm ib vdd vss",
        "units": [("z", "vp", "vn", "z"), ("n", "vcm", "z", "xn")],
        "order": ["z", "n", "n", "z"],
    },
    "rufion_vdta_k2": {
        "title": "folded-cascode VDTA with k2 = 1/2 (one Z and two X- units)",
        "ports": "vp vn z xn vcm ib vdd vss",
        "units": [("z", "vp", "vn", "z"), ("n1", "vcm", "z", "xn"), ("n2", "vcm", "z", "xn")],
        "order": ["z", "n1", "n2", "n2", "n1", "z"],
    },
    "rufion_vdta_bq": {
        "title": "folded-cascode VDTA biquad core (Z, X- and X+ units)",
        "ports": "vp vn z xn xp vcm ib vdd vss",
        "units": [("z", "vp", "vn", "z"), ("n", "vcm", "z", "xn"), ("p", "z", "vcm", "xp")],
        "order": ["z", "n", "p", "p", "n", "z"],
    },
}


def mos(name, drain, gate, source, body, model, size, note=""):
    width, length = size
    area = round(width * 0.29, 3)
    perimeter = round(2 * (width + 0.29), 3)
    line = (f"{name} {drain} {gate} {source} {body} {model} W={width} L={length} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    return f"{line} $ {note}" if note else line


def res(name, plus, minus, length, note=""):
    line = f"{name} {plus} {minus} vss {RES} l={length}"
    return f"{line} $ {note}" if note else line


def halves(spec):
    """Half-unit instances in placement order, each as (name, inp, inn, out)."""
    ports = {name: (inp, inn, out) for name, inp, inn, out in spec["units"]}
    seen = {}
    placed = []
    for name in spec["order"]:
        suffix = "ab"[seen.get(name, 0)]
        seen[name] = seen.get(name, 0) + 1
        placed.append((name + suffix, *ports[name]))
    return placed


def unit(cell):
    lines = [f".subckt {cell}_half inp inn out vbt vbp vbpc vbnc vbcn vdd vss"]

    lines.append("")
    lines.append(f"* input pair, {PAIR_UNITS} D per side, body on the tail in an isolated p-well to lower vcm")
    for k in range(1, PAIR_UNITS + 1):
        lines.append(mos(f"XMINP{k}", "draina", "inp", "tail", "tail", NFET, INPUT, "D unit, same density as M1"))
        lines.append(mos(f"XMINN{k}", "drainb", "inn", "tail", "tail", NFET, INPUT, "D unit, same density as M1"))

    lines.append("")
    lines.append("* input pair cascodes, one per D unit")
    lines.append("* They hold the pair drains still, because the fold nodes follow vdd and the pair's")
    lines.append("* gate-drain capacitance would carry that ripple into bp, lp and e. They sit in the pair's")
    lines.append("* isolated p-well with the body on the tail, which adds no well and keeps their source-body")
    lines.append("* voltage near the pair's vds.")
    for k in range(1, PAIR_UNITS + 1):
        lines.append(mos(f"XMICP{k}", "folda", "vbcn", "draina", "tail", NFET, PAIR_CASC, "minimum length and narrow, for a fast pair drain node"))
        lines.append(mos(f"XMICN{k}", "foldb", "vbcn", "drainb", "tail", NFET, PAIR_CASC, "minimum length and narrow, for a fast pair drain node"))

    lines.append("")
    lines.append(f"* tail, {TAIL_UNITS} NT units at half of ib each")
    for k in range(1, TAIL_UNITS + 1):
        lines.append(mos(f"XMT{k}", "tail", "vbt", "vss", "vss", NFET, TAIL, "NT unit, 16 um2 each for matching"))

    lines.append("")
    lines.append(f"* fold sources, {FOLD_UNITS} units of 10 uA per side")
    lines.append("* Keep the degeneration drop near 15 mV, because the output window at 1.62 V and 105 C")
    lines.append("* has no more to give. The fold devices are short because their drain capacitance sets the fold pole.")
    for side in "ab":
        for k in range(1, FOLD_UNITS + 1):
            lines.append(mos(f"XMF{side.upper()}{k}", f"fold{side}", "vbp", f"src{side}{k}", "vdd", PFET, FOLD,
                             "vdsat 0.14 V or less at 105 C, short for a fast fold node"))
            lines.append(res(f"XRF{side.upper()}{k}", "vdd", f"src{side}{k}", FOLD_RES, "about 1.2 kohm"))

    lines.append("")
    lines.append("* PMOS cascodes")
    for k in range(1, BRANCH_UNITS + 1):
        lines.append(mos(f"XMCA{k}", "diode", "vbpc", "folda", "vdd", PFET, PCASC, "low vdsat, short for a fast fold node"))
        lines.append(mos(f"XMCB{k}", "out", "vbpc", "foldb", "vdd", PFET, PCASC, "low vdsat, short for a fast fold node"))

    lines.append("")
    lines.append("* wide-swing NMOS output mirror")
    for k in range(1, BRANCH_UNITS + 1):
        lines.append(mos(f"XMNCA{k}", "diode", "vbnc", "mirra", "vss", NFET, NCASC, "short cascode for speed"))
        lines.append(mos(f"XMNA{k}", "mirra", "diode", "vss", "vss", NFET, NMIRROR, "narrow for low gm and noise"))
        lines.append(mos(f"XMNCB{k}", "out", "vbnc", "mirrb", "vss", NFET, NCASC, "short cascode for speed"))
        lines.append(mos(f"XMNB{k}", "mirrb", "diode", "vss", "vss", NFET, NMIRROR, "narrow for low gm and noise"))

    lines.append(f".ends {cell}_half")
    return lines


def bias():
    return [
        "* tail reference",
        "* Run every NT device at half of ib, so that the tails keep 50 mV above vdsat at ss_hot with low R and C.",
        mos("XMB1A", "ib", "ib", "vss", "vss", NFET, TAIL, "NT diode, two take ib"),
        mos("XMB1B", "ib", "ib", "vss", "vss", NFET, TAIL, "NT diode"),
        "",
        "* fold source gate, half current",
        "* Run each fold unit at 7/8 of ib, so that every output branch carries about 1.7 ib. A full ib per",
        "* fold unit cost 0.14 mW, and 3/4 of ib raised THD at ss_cold to 0.95 %.",
        mos("XMB2", "vbp", "ib", "vss", "vss", NFET, TAIL, "NT copy, half of ib"),
        mos("XMB3", "vbp", "vbp", "srcp", "vdd", PFET, FOLD_REPLICA_HALF, "8/7 of a half fold unit"),
        res("XRB3A", "vdd", "srcp1", FOLD_RES, "two fold resistors in series, same drop at half current"),
        res("XRB3B", "srcp1", "srcp", FOLD_RES),
        "",
        "* PMOS cascode gate, quarter current",
        mos("XMB4", "vbpc", "ib", "vss", "vss", NFET, HALF_TAIL, "half NT copy, a quarter of ib"),
        mos("XMB5", "vbpc", "vbpc", "srcpc", "vdd", PFET, QUARTER_PCASC, "quarter cascode at a quarter of its current"),
        "* Set the fold vds with a weak triode device on the same gate, so that it follows the fold vdsat.",
        "* A resistor here gave the fold 144 mV at ss_hot, which the output cascode then lacked.",
        mos("XQB9", "srcpc", "vbpc", "srcq", "vdd", PFET, FOLD_REPLICA, "weaker than a fold unit at its current"),
        res("XRB5A", "vdd", "srcq1", 2 * FOLD_RES, "fold resistor drop at a quarter of the current"),
        res("XRB5B", "srcq1", "srcq", 2 * FOLD_RES),
        "",
        "* NMOS cascode gate, quarter current",
        "* Run the source at a quarter of the fold density, because vbnc sits within 0.3 V of vdd at ss_hot",
        "* and a fold-density source would need 0.17 V of it.",
        mos("XMB8", "vbl", "ib", "vss", "vss", NFET, HALF_TAIL, "half NT copy, a quarter of ib"),
        "* Three fold units each, because at 1.2 times the trimmed current one fold unit left XMB6 39 mV",
        "* at ss_hot and two left it 47 mV.",
        mos("XMB9A", "vbl", "vbl", "vdd", "vdd", PFET, FOLD, "fold unit at a twelfth of the fold current"),
        mos("XMB9B", "vbl", "vbl", "vdd", "vdd", PFET, FOLD, "fold unit"),
        mos("XMB9C", "vbl", "vbl", "vdd", "vdd", PFET, FOLD, "fold unit"),
        mos("XMB6A", "vbnc", "vbl", "vdd", "vdd", PFET, FOLD, "copy of XMB9, low vdsat"),
        mos("XMB6B", "vbnc", "vbl", "vdd", "vdd", PFET, FOLD, "copy of XMB9, low vdsat"),
        mos("XMB6C", "vbnc", "vbl", "vdd", "vdd", PFET, FOLD, "copy of XMB9, low vdsat"),
        mos("XMB7", "vbnc", "vbnc", "srcnc", "vss", NFET, QUARTER_NCASC, "cascode replica at its density"),
        "* Set the mirror vds with a weak triode device on the same gate, so that it follows the trimmed",
        "* current. A resistor here left the ff_hot mirror 6 mV, because its drop follows R. The triode drop",
        "* still grows linearly with the current where the mirror's vdsat grows with its square root, so",
        "* the fast-cold point, where the current is lowest, has the least margin.",
        mos("XQB8", "srcnc", "vbnc", "vss", "vss", NFET, MIRROR_REPLICA, "weaker than a mirror device at its current, for the signal peak"),
        "",
        "* input pair cascode gate, a twelfth of ib",
        "* Follow vcm down to a tail replica and set the pair vds with a weak triode device on the cascode",
        "* gate. A diode there would give the pair a whole VGS and lift vbcn to within a few tenths of a volt",
        "* of vdd at 1.62 V. The stack sits in an isolated p-well of its own, with every body on srccn.",
        "* XQB12 is 8 um long, because Q rises as the pair vds falls and L = 5 um left the pair 0.18 V at",
        "* the slow-cold point, while L = 10 um left XMB10 46 mV at ss_hot.",
        mos("XMB10", "vbcn", "vbl", "vdd", "vdd", PFET, FOLD, "fold unit on XMB9, a twelfth of ib"),
        mos("XMB11", "vbcn", "vbcn", "vcn", "srccn", NFET, THIRD_PAIR_CASC, "pair cascode replica at its density"),
        mos("XQB12", "vcn", "vbcn", "srccn", "srccn", NFET, PAIR_VDS_REPLICA, "weak triode device, sets the pair vds"),
        mos("XMB13", "vdd", "vcm", "srccn", "srccn", NFET, THIRD_INPUT, "follower at the pair's density, tail replica"),
        mos("XMB14", "srccn", "ib", "vss", "vss", NFET, SIXTH_TAIL, "NT copy, a sixth of ib"),
        "",
        "* vbcn bypass",
        "* Hold vbcn against vss, because XMB10's output conductance turns supply ripple into ripple",
        "* on this high-impedance node, which the cascodes pass into the pair drains.",
        mos("XCB1", "vss", "vbcn", "vss", "vss", NFET, (10, 10), "about 0.8 pF of gate in inversion"),
    ]


def cell_lines(cell, spec):
    out = [f"* {cell}: {spec['title']}",
           "* generated by spice/gen_vdta.py, not hand-written",
           "* The cell is drawn in layout/, so it carries no estimated wire or p-well capacitance.",
           ""]
    out += unit(cell)
    out += ["", f".subckt {cell} {spec['ports']}", ""]
    out += bias()
    out += ["", "* transconductor units, two halves each in common-centroid order"]
    for name, inp, inn, dest in halves(spec):
        out.append(f"x{name} {inp} {inn} {dest} ib vbp vbpc vbnc vbcn vdd vss {cell}_half")
    out.append(f".ends {cell}")
    return out


def main():
    for cell, spec in CELLS.items():
        path = HERE / f"{cell}.sp"
        print(f"writing {path.name}")
        path.write_text("\n".join(cell_lines(cell, spec)) + "\n")


if __name__ == "__main__":
    main()
