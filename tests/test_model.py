"""Tests of the model's characterisation arithmetic and filter netlist."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model  # noqa: E402


# one-pole fit

def test_one_pole_recovers_gm_and_pole():
    gm, pole, frequency = 350e-6, 60e6, 5e6
    transfer = gm / (1 + 1j * frequency / pole)
    found_gm, found_pole = model.one_pole(transfer, frequency, "test")
    assert found_gm == pytest.approx(gm, rel=1e-9)
    assert found_pole == pytest.approx(pole, rel=1e-9)


def test_one_pole_rejects_a_lead_and_a_sign_error():
    with pytest.raises(model.ModelError):
        model.one_pole(350e-6 / (1 - 1j * 0.1), 5e6, "lead")
    with pytest.raises(model.ModelError):
        model.one_pole(-350e-6 / (1 + 1j * 0.1), 5e6, "inverted")


# large-signal fit

def sweep_table(current):
    sweep = np.linspace(-model.LARGE_SIGNAL_V, model.LARGE_SIGNAL_V, model.SWEEP_POINTS)
    return {"v-sweep": sweep, "probe": current(sweep)}


def test_large_signal_recovers_overdrive():
    for vov in (0.15, 0.35):
        table = sweep_table(lambda v: 350e-6 * vov * np.tanh(v / vov))
        assert model.large_signal(table, "probe", 1, 350e-6, "test") == pytest.approx(vov, rel=0.02)


def test_large_signal_takes_the_sign():
    gm, vov = 350e-6, 0.2
    table = sweep_table(lambda v: -gm * vov * np.tanh(v / vov))
    assert model.large_signal(table, "probe", -1, gm, "test") == pytest.approx(vov, rel=0.02)
    with pytest.raises(model.ModelError):
        model.large_signal(table, "probe", 1, gm, "test")


def test_large_signal_fails_on_a_straight_line():
    table = sweep_table(lambda v: 350e-6 * v)
    with pytest.raises(model.ModelError):
        model.large_signal(table, "probe", 1, 350e-6, "linear")


def test_large_signal_fits_a_curve_clipped_on_one_side():
    gm, vov = 350e-6, 0.3
    table = sweep_table(lambda v: np.minimum(gm * vov * np.tanh(v / vov), 0.8 * gm * vov))
    found = model.large_signal(table, "probe", 1, gm, "clipped")
    assert found == pytest.approx(vov, rel=0.03)
    assert model.full_scale(table, "probe", 1) == pytest.approx((0.8 + np.tanh(2)) / 2 * gm * vov, rel=1e-3)


# echoed values

def test_admittance_reads_both_parts_and_fails_on_a_missing_one():
    output = "ac_z_fc_real_ek1z#branch = 1.5e-07\nac_z_fc_imag_ek1z#branch = -2.5e-05\n"
    values = model.echoed_values(output)
    assert model.admittance(values, "z", "ek1z#branch") == complex(1.5e-7, -2.5e-5)
    with pytest.raises(model.ModelError):
        model.admittance(values, "z", "ek1z#branch", "low")
    with pytest.raises(model.ModelError):
        model.admittance(model.echoed_values("ac_z_fc_real_ek1z#branch = 1e-7\n"), "z",
                         "ek1z#branch")


# loop product

def units(cell, gm):
    return {name: {"gm": gm} for name, _, _, _ in model.CELLS[cell]["units"]}


def test_loop_product_is_one_half_for_equal_units():
    parameters = {cell: units(cell, 350e-6) for cell in model.CELLS}
    assert model.loop_product(parameters) == pytest.approx(0.5)


def test_loop_product_follows_a_weak_stage():
    parameters = {cell: units(cell, 350e-6) for cell in model.CELLS}
    parameters["rufion_vdta_k2"]["z"]["gm"] = 175e-6
    parameters["rufion_vdta_bq"]["n"]["gm"] = 700e-6
    assert model.loop_product(parameters) == pytest.approx(0.125)


# model filter netlist

def filter_parameters():
    unit = {"gm": 350e-6, "vov": 0.15, "gout": 2e-7, "cdiff": 2.8e-13, "ccm": 5e-14,
            "cout": 1.4e-13, "fp": 6e7}
    return {cell: {name: dict(unit) for name, _, _, _ in spec["units"]}
            for cell, spec in model.CELLS.items()}


def filter_bias():
    return {"vcm_v": 1.0, "vcm_ohm": 3e4, "vcm_f": 3.3e-11, "lead_a": 1.15e-5, "sf_a": 1.15e-5}


def test_model_filter_replaces_the_blocks_and_keeps_the_passives():
    text = model.model_filter(filter_parameters(), filter_bias())
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    cells = [line.split()[-1] for line in lines if line.lower().startswith("x")]
    assert "rufion_ref" not in cells and "rufion_mirrors" not in cells
    for cell in model.CELLS:
        assert f"{cell}_model" in cells
        assert cell not in cells
    with open(model.TOP) as handle:
        top = handle.read()
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == top.count("sky130_fd_pr__cap_mim_m3_1")
    assert text.count("sky130_fd_pr__res_high_po") == top.count("sky130_fd_pr__res_high_po")
    assert any(line.startswith("vmodel_vcm vcm_level vss dc 1") for line in lines)
    # wire loads on the dropped reference's nets would float
    assert not any(line.split()[0] in ("cw_nref", "cw_pref") for line in lines)


def test_model_filter_scales_k1_alone():
    parameters = filter_parameters()
    text = model.model_filter(parameters, filter_bias(), k1_scale=0.8)
    cards = {line.split()[1]: line for line in text.splitlines() if line.startswith(".model")}
    assert "gm=0.00028 " in cards["rufion_vdta_k1_z"]
    assert "gm=0.00035 " in cards["rufion_vdta_k1_n"]
    assert "gm=0.00035 " in cards["rufion_vdta_k2_z"]


def test_model_cards_carry_every_parameter():
    text = model.model_filter(filter_parameters(), filter_bias())
    card = next(line for line in text.splitlines() if line.startswith(".model rufion_vdta_bq_p"))
    for name in ("gm", "vov", "gout", "cdiff", "ccm", "cout", "fp"):
        assert f" {name}=" in card
    assert math.isclose(float(card.split("fp=")[1].split()[0]), 6e7)


def test_model_filter_shorts_the_leads_on_request():
    text = model.model_filter(filter_parameters(), filter_bias(), leads=False)
    lines = text.splitlines()
    assert "rxql1 bpc vss 1e-3" in lines and "rxql2 lpc vss 1e-3" in lines
    assert not any(line.upper().startswith("XQL") for line in lines)
    assert any(line.upper().startswith("XQL1") for line in
               model.model_filter(filter_parameters(), filter_bias()).splitlines())


def ramp_table(start, stop):
    time = np.linspace(0, 3 * model.RAMP_START_S, 4001)
    drive = np.interp(time, [0, start, start + model.RAMP_S, stop],
                      [0, -model.LARGE_SIGNAL_V, model.LARGE_SIGNAL_V, 0])
    return {"time": time, "v(dsweep)": drive, "ek1z#branch": 1e-4 * np.tanh(drive / 0.15)}


def test_sweep_window_puts_the_ramp_on_a_grid():
    table = model.sweep_window(ramp_table(model.RAMP_EDGE_S, 2 * model.RAMP_EDGE_S + model.RAMP_S),
                               "v(dsweep)", model.RAMP_EDGE_S)
    assert len(table["sweep"]) == model.SWEEP_POINTS
    assert table["ek1z#branch"][-1] == pytest.approx(1e-4 * np.tanh(model.LARGE_SIGNAL_V / 0.15), rel=1e-3)
    assert table["ek1z#branch"][0] == pytest.approx(-1e-4 * np.tanh(model.LARGE_SIGNAL_V / 0.15), rel=1e-3)


def test_sweep_window_fails_on_a_window_off_the_ramp():
    ramps = ramp_table(model.RAMP_EDGE_S, 2 * model.RAMP_EDGE_S + model.RAMP_S)
    with pytest.raises(model.ModelError):
        model.sweep_window(ramps, "v(dsweep)", model.RAMP_START_S + model.RAMP_EDGE_S)


def test_large_signal_takes_the_knee_of_a_straight_unit():
    gm = 350e-6
    table = sweep_table(lambda v: gm * np.clip(v, -0.1, 0.1))
    assert model.large_signal(table, "probe", 1, gm, "knee") == pytest.approx(0.1, rel=1e-6)
