"""Netlist rules for the IP's own blocks: kit devices only, junctions given, no m= on own cells."""

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")
CELLS = ["rufion_vdta_k1", "rufion_vdta_k2", "rufion_vdta_bq", "rufion_ref",
         "rufion_mirrors", "rufion_buffer", "rufion"]
KIT_MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
KIT_PASSIVE = {"sky130_fd_pr__cap_mim_m3_1"} | {
    f"sky130_fd_pr__res_high_po_{width}" for width in ("0p35", "0p69", "1p41", "2p85", "5p73")}


def statements(path):
    """Netlist lines with comments removed and continuations joined."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line.strip())
    return lines


def own_subcircuits():
    names = set()
    for cell in CELLS:
        for line in statements(os.path.join(SPICE, f"{cell}.sp")):
            if line.lower().startswith(".subckt"):
                names.add(line.split()[1].lower())
    return names


@pytest.mark.parametrize("cell", CELLS)
def test_block_uses_kit_devices_only(cell):
    print(f"checking spice/{cell}.sp")
    own = own_subcircuits()
    found_mos = 0
    for line in statements(os.path.join(SPICE, f"{cell}.sp")):
        words = line.split()
        name = words[0].lower()
        if name.startswith("."):
            assert name in (".subckt", ".ends"), f"{cell}: control line {line!r} inside a block"
            continue
        if name.startswith("cw_"):
            assert re.fullmatch(r"cw_\w+ \S+ \S+ [0-9.]+f", " ".join(words[:4]).lower()), line
            continue
        assert name.startswith("x"), f"{cell}: element {words[0]} is not a kit device or a cell"
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower()
        params = {word.split("=")[0].lower() for word in words[1:] if "=" in word}
        if model in KIT_MOS:
            found_mos += 1
            missing = {"w", "l", "ad", "as", "pd", "ps"} - params
            assert not missing, f"{cell}: {words[0]} lacks {sorted(missing)}"
        elif model in own:
            assert "m" not in params, f"{cell}: {words[0]} puts m= on an own subcircuit"
        else:
            assert model in KIT_PASSIVE, f"{cell}: {words[0]} uses {model}"
    if cell != "rufion":
        assert found_mos > 0, f"{cell} has no transistor"


def test_corners_of_the_rows_exist():
    with open(os.path.join(ROOT, "signoff", "corners.toml")) as handle:
        corners = set(re.findall(r'^name\s*=\s*"(\w+)"', handle.read(), re.M))
    print(f"corners: {sorted(corners)}")
    assert {"tt", "ss_cold", "ss_hot", "ff_hot"} <= corners
    with open(os.path.join(ROOT, "signoff", "rufion.toml")) as handle:
        named = re.findall(r'corners\s*=\s*\[([^\]]*)\]', handle.read())
    for group in named:
        for corner in re.findall(r'"(\w+)"', group):
            assert corner in corners, f"row names unknown corner {corner}"
