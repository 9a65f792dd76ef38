"""Headroom arithmetic and netlist walk on synthetic inputs"""

import importlib.util
import math
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("headroom", os.path.join(ROOT, "scripts", "headroom.py"))
headroom = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(headroom)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PERIOD = 200e-9
POINTS = 200


def vector(device, model, parameter):
    return headroom.device_vector(device, model, parameter)


def write_waveforms(path, columns, periods=3):
    """Write a wrdata file from (name, function of time) pairs over a whole number of periods."""
    times = [index * PERIOD / POINTS for index in range(periods * POINTS + 1)]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [name for name, _ in columns]) + "\n")
        for time in times:
            handle.write(" ".join(f"{value:.12e}" for value in [time] + [f(time) for _, f in columns]))
            handle.write("\n")
    return str(path)


def settling_sine(mean, peak):
    """Margin that dips low in the first period and then swings mean +- peak."""
    def margin(time):
        start = 0.3 if time < PERIOD else 0.0
        return mean - start + peak * math.sin(2 * math.pi * time / PERIOD)
    return margin


# Minimum over the last period

def test_known_minimum_over_last_period(tmp_path):
    print("judging a settling sine on one nfet and one pfet")
    devices = [("xdut.xa.xm1", NFET), ("xdut.xb.xm2", PFET)]
    nfet_margin = settling_sine(0.100, 0.030)
    pfet_margin = settling_sine(0.150, 0.020)
    path = write_waveforms(tmp_path / "tran.txt", [
        (vector(*devices[0], "vds"), lambda t: 0.3 + nfet_margin(t)),
        (vector(*devices[0], "vdsat"), lambda t: 0.3),
        (vector(*devices[1], "vds"), lambda t: -0.4 - pfet_margin(t)),
        (vector(*devices[1], "vdsat"), lambda t: -0.4),
    ])
    margins = headroom.read_waveforms(path, devices, PERIOD)
    assert margins["xdut.xa.xm1"] == pytest.approx(0.070, abs=1e-9)
    assert margins["xdut.xb.xm2"] == pytest.approx(0.130, abs=1e-9)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_two_unequal_devices_in_either_order(tmp_path, order):
    print(f"judging two devices, {order}")
    low = ("xdut.xk1.xz.xmfb1", PFET)
    high = ("xdut.xmir.xmk2a", PFET)
    columns = {
        low: [(vector(*low, "vds"), lambda t: -0.40 - 0.05 * math.sin(2 * math.pi * t / PERIOD)),
              (vector(*low, "vdsat"), lambda t: -0.30)],
        high: [(vector(*high, "vds"), lambda t: -0.60),
               (vector(*high, "vdsat"), lambda t: -0.20)],
    }
    devices = [low, high] if order == "low first" else [high, low]
    path = write_waveforms(tmp_path / "tran.txt", columns[devices[0]] + columns[devices[1]])
    margins = headroom.read_waveforms(path, devices, PERIOD)
    assert headroom.worst_device(margins) == "xdut.xk1.xz.xmfb1"
    assert margins["xdut.xk1.xz.xmfb1"] == pytest.approx(0.05, abs=1e-9)
    blocks = headroom.block_minimums(margins)
    assert blocks == {"xk1": pytest.approx(0.05, abs=1e-9), "xmir": pytest.approx(0.40, abs=1e-9)}


# Inputs that must fail

def test_missing_device_column_fails(tmp_path):
    devices = [("xdut.xa.xm1", NFET), ("xdut.xa.xm2", NFET)]
    path = write_waveforms(tmp_path / "tran.txt", [
        (vector(*devices[0], "vds"), lambda t: 0.5),
        (vector(*devices[0], "vdsat"), lambda t: 0.1),
        (vector(*devices[1], "vds"), lambda t: 0.5),
    ])
    with pytest.raises(headroom.HeadroomError, match="no waveform for xdut.xa.xm2"):
        headroom.read_waveforms(path, devices, PERIOD)


@pytest.mark.parametrize("bad", ["nan", "1.2.3", "inf"])
def test_garbled_value_fails(tmp_path, bad):
    devices = [("xdut.xa.xm1", NFET)]
    path = write_waveforms(tmp_path / "tran.txt", [
        (vector(*devices[0], "vds"), lambda t: 0.5),
        (vector(*devices[0], "vdsat"), lambda t: 0.1),
    ])
    lines = open(path).read().splitlines()
    fields = lines[5].split()
    fields[2] = bad
    lines[5] = " ".join(fields)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(headroom.HeadroomError):
        headroom.read_waveforms(path, devices, PERIOD)


def test_short_record_fails(tmp_path):
    devices = [("xdut.xa.xm1", NFET)]
    path = write_waveforms(tmp_path / "tran.txt", [
        (vector(*devices[0], "vds"), lambda t: 0.5),
        (vector(*devices[0], "vdsat"), lambda t: 0.1),
    ], periods=1)
    with pytest.raises(headroom.HeadroomError, match="less than one period"):
        headroom.read_waveforms(path, devices, PERIOD * 1.5)


def test_truncated_row_and_empty_file_fail(tmp_path):
    devices = [("xdut.xa.xm1", NFET)]
    path = write_waveforms(tmp_path / "tran.txt", [
        (vector(*devices[0], "vds"), lambda t: 0.5),
        (vector(*devices[0], "vdsat"), lambda t: 0.1),
    ])
    with open(path, "a") as handle:
        handle.write("4.0e-7 0.5\n")
    with pytest.raises(headroom.HeadroomError, match="fields"):
        headroom.read_waveforms(path, devices, PERIOD)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(headroom.HeadroomError):
        headroom.read_waveforms(str(empty), devices, PERIOD)
    with pytest.raises(headroom.HeadroomError, match="not found"):
        headroom.read_waveforms(str(tmp_path / "absent.txt"), devices, PERIOD)


def test_operating_point_without_a_value_fails(tmp_path):
    print("reading operating points with a device left out and with a garbled value")
    devices = [("xdut.xa.xm1", NFET), ("xdut.xa.xm2", PFET)]
    path = tmp_path / "op.txt"
    path.write_text(f"{vector(*devices[0], 'vds')} = 5.0e-01\n"
                    f"{vector(*devices[0], 'vdsat')} = 1.0e-01\n"
                    f"{vector(*devices[1], 'vds')} = -6.0e-01\n")
    with pytest.raises(headroom.HeadroomError, match="no operating point for xdut.xa.xm2"):
        headroom.read_operating_point(str(path), devices)
    path.write_text(f"{vector(*devices[0], 'vds')} = 5.0e-01\n"
                    f"{vector(*devices[0], 'vdsat')} = garbled\n")
    with pytest.raises(headroom.HeadroomError, match="not a number"):
        headroom.read_operating_point(str(path), devices[:1])


def test_operating_point_margins(tmp_path):
    devices = [("xdut.xa.xm1", NFET), ("xdut.xb.xm2", PFET)]
    path = tmp_path / "op.txt"
    path.write_text(f"{vector(*devices[0], 'vds')} = 5.0e-01\n"
                    f"{vector(*devices[0], 'vdsat')} = 1.0e-01\n"
                    f"{vector(*devices[1], 'vds')} = -2.5e-01\n"
                    f"{vector(*devices[1], 'vdsat')} = -1.5e-01\n")
    margins = headroom.read_operating_point(str(path), devices)
    assert margins == {"xdut.xa.xm1": pytest.approx(0.4), "xdut.xb.xm2": pytest.approx(0.1)}


# Netlist walk

def write_schematic(folder):
    (folder / "rufion.sp").write_text(
        "* top\n"
        ".subckt rufion in out trim0 trim1 trim2 vdd vss\n"
        "xblk in out vdd vss rufion_blk\n"
        "xm0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        "xc in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ plate\n"
        ".ends\n")
    (folder / "rufion_blk.sp").write_text(
        "* block\n"
        ".subckt rufion_blk_unit a b vdd vss\n"
        "XM1 a b vdd vdd\n"
        "+ sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        "xs1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        ".ends\n"
        ".subckt rufion_blk in out vdd vss\n"
        "xu1 in out vdd vss rufion_blk_unit\n"
        "xu2 in out vdd vss rufion_blk_unit\n"
        ".ends\n")


def test_walk_finds_every_xm_device(tmp_path):
    print("walking a two-level synthetic schematic")
    write_schematic(tmp_path)
    subcircuits, files = headroom.collect_schematic("rufion", str(tmp_path))
    assert [os.path.basename(path) for path in files] == ["rufion.sp", "rufion_blk.sp"]
    devices = headroom.judged_devices(subcircuits, "rufion", "xdut")
    assert sorted(devices) == [("xdut.xblk.xu1.xm1", PFET), ("xdut.xblk.xu2.xm1", PFET),
                               ("xdut.xm0", NFET)]
    assert headroom.netlist_differences(subcircuits, subcircuits) == []
    renamed = {cell: [(name.replace("xm", "xq"), child) for name, child in children]
               for cell, children in subcircuits.items()}
    assert headroom.netlist_differences(subcircuits, renamed) == ["rufion_blk_unit"]


def test_walk_without_a_block_file_fails(tmp_path):
    write_schematic(tmp_path)
    os.remove(tmp_path / "rufion_blk.sp")
    with pytest.raises(headroom.HeadroomError, match="no schematic for rufion_blk"):
        headroom.collect_schematic("rufion", str(tmp_path))
