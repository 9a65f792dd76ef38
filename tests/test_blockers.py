"""Blocker measurement, search and record on synthetic inputs"""

import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SPEC = importlib.util.spec_from_file_location("blockers", os.path.join(ROOT, "scripts", "blockers.py"))
blockers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(blockers)
InputError = blockers.InputError

PILOT_HZ = 4.7e6
WINDOW_S = 1 / blockers.GRID_HZ
STEP_S = 1e-9


def record(first, second, tone_hz=2e5, tone=0.1):
    """Two windows of output with the pilot at first and then second, plus a tone, its
    harmonic and an intermodulation product."""
    time = 10e-6 + STEP_S * np.arange(int(round(2 * WINDOW_S / STEP_S)) + 1)
    pilot = np.where(time < 10e-6 + WINDOW_S - STEP_S / 2, first, second)
    signal = (0.25 + pilot * np.sin(2 * math.pi * PILOT_HZ * time + 0.4)
              + tone * np.sin(2 * math.pi * tone_hz * time)
              + 0.2 * tone * np.cos(2 * math.pi * 2 * tone_hz * time)
              + 0.003 * np.sin(2 * math.pi * (PILOT_HZ + tone_hz) * time))
    return time, signal


def write_record(name, time, signal):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write("time v(out)\n")
        for row in zip(time, signal):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


# Pilot amplitude

@pytest.mark.parametrize("tone_hz", [2e5, 1e6, 2e7])
def test_pilot_amplitude_beside_a_tone(tone_hz):
    print(f"reading a 21 mV pilot beside a 100 mV tone at {tone_hz:g} Hz")
    time, signal = record(0.021, 0.021, tone_hz)
    amplitudes = blockers.pilot_amplitudes(time, signal, PILOT_HZ, WINDOW_S)
    assert amplitudes == pytest.approx([0.021, 0.021], rel=1e-6)


def test_windows_come_oldest_first():
    print("reading a pilot that doubles between the two windows")
    time, signal = record(0.010, 0.020)
    amplitudes = blockers.pilot_amplitudes(time, signal, PILOT_HZ, WINDOW_S)
    assert amplitudes == pytest.approx([0.010, 0.020], rel=1e-6)
    assert blockers.shift_db(amplitudes[-1], amplitudes[0]) == pytest.approx(6.0206, abs=1e-3)


def test_pilot_amplitude_from_a_file():
    print("reading the pilot through the wrdata reader")
    path = write_record("blockers_pilot.txt", *record(0.015, 0.015))
    table = blockers.read_table(path, ["v(out)"])
    amplitudes = blockers.pilot_amplitudes(blockers.first_column(table), table["v(out)"],
                                           PILOT_HZ, WINDOW_S)
    assert amplitudes[-1] == pytest.approx(0.015, rel=1e-6)


def test_shift_sign():
    assert blockers.shift_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-3)
    assert blockers.shift_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(InputError, match="no pilot"):
        blockers.shift_db(0.0, 1.0)


# Inputs that must fail

def test_short_record_fails():
    time, signal = record(0.02, 0.02)
    half = len(time) // 2
    with pytest.raises(InputError, match="fewer than 2 windows"):
        blockers.pilot_amplitudes(time[half:], signal[half:], PILOT_HZ, WINDOW_S)


def test_pilot_off_the_grid_fails():
    time, signal = record(0.02, 0.02)
    with pytest.raises(InputError, match="whole number of periods"):
        blockers.pilot_amplitudes(time, signal, 4.725e6 + 1e3, WINDOW_S)


def test_uneven_samples_fail():
    time, signal = record(0.02, 0.02)
    time = time.copy()
    time[100] += 0.4 * STEP_S
    with pytest.raises(InputError, match="not uniform"):
        blockers.pilot_amplitudes(time, signal, PILOT_HZ, WINDOW_S)


@pytest.mark.parametrize("bad", ["nan", "0.2.5", ""])
def test_garbled_file_fails(bad):
    path = write_record("blockers_garbled.txt", *record(0.02, 0.02))
    lines = open(path).read().splitlines()
    lines[500] = f"{lines[500].split()[0]} {bad}"
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        blockers.read_table(path, ["v(out)"])


def test_missing_file_and_column_fail():
    with pytest.raises(InputError, match="not found"):
        blockers.read_table(os.path.join(CASES, "blockers_absent.txt"), ["v(out)"])
    path = write_record("blockers_pilot.txt", *record(0.02, 0.02))
    with pytest.raises(InputError, match="missing columns"):
        blockers.read_table(path, ["v(bp)"])


# Amplitude search

def test_search_finds_compression():
    print("searching a compression of 1 dB at 300 mVpp")
    calls = []

    def shift(vpp):
        calls.append(vpp)
        return -(vpp / 0.3) ** 2

    result = blockers.search_limit(shift)
    assert result["kind"] == "measured"
    assert result["vpp"] == pytest.approx(0.3, rel=1e-6)
    assert result["below"] < 0.3 < result["above"]
    assert len(calls) == 1 + blockers.STEPS


def test_search_finds_a_lift():
    print("searching a lift of 1 dB at 50 mVpp")
    result = blockers.search_limit(lambda vpp: (vpp / 0.05) ** 3)
    assert result["kind"] == "measured"
    assert result["vpp"] == pytest.approx(0.05, rel=1e-6)


def test_search_reports_a_lower_bound():
    calls = []

    def shift(vpp):
        calls.append(vpp)
        return -0.9 * (vpp / blockers.HIGH_VPP) ** 2

    result = blockers.search_limit(shift)
    assert result["kind"] == "above"
    assert result["vpp"] == blockers.HIGH_VPP
    assert calls == [blockers.HIGH_VPP]


def test_search_reports_an_upper_bound():
    result = blockers.search_limit(lambda vpp: -2.0)
    assert result["kind"] == "below"
    assert result["vpp"] == blockers.LOW_VPP
    assert len(result["shifts"]) == 2 + blockers.STEPS


def test_search_error_stops_the_search():
    def shift(vpp):
        raise blockers.BlockersError("ngspice exited with 1")

    with pytest.raises(blockers.BlockersError):
        blockers.search_limit(shift)


# ngspice output

def test_trim_code_is_read():
    print("reading the trim code that ngspice echoes")
    assert blockers.echoed_code("forcing trim code 5\ntrim_code = 5\n") == 5
    for output in ["", "trim_code = 9\n", "trim_code = $best_code\n"]:
        with pytest.raises(blockers.BlockersError, match="no trim code"):
            blockers.echoed_code(output)


def test_decks_carry_the_tone_and_code():
    deck = blockers.tran_deck("h.spice", "n.spice", 4, PILOT_HZ, 2e5, 1.6, "t.txt")
    assert "sin(0 0.025 4700000)" in deck
    assert "sin({vdd/2} 0.8 200000 0 0 -8.16)" in deck
    assert deck.index(".param trim_force = 4") > deck.index("trim_search.inc")
    reference = blockers.tran_deck("h.spice", "n.spice", 4, PILOT_HZ, 0, 0, "t.txt")
    assert "vtone tone 0 dc {vdd/2}\n" in reference


# Record

FIGURES = {"trim_code": "4", "fc_mhz": "4.7253", "pilot_mhz": "4.7", "pilot_out_mvpp": "42.52",
           "tone_200k_mvpp": "512.3", "tone_200k_shift_at_bound_db": "-15.53",
           "tone_1m_mvpp": "801", "tone_1m_shift_at_bound_db": "-6.1",
           "tone_20m_above_mvpp": "1600", "tone_20m_shift_at_bound_db": "-0.41"}


def write_log(name, corner, figures):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    body = ", ".join(f"{key}={value}" for key, value in figures.items())
    with open(path, "w") as handle:
        handle.write(f"blockers {corner}: {body}\nNot a sign-off.\n")
    return path


def test_record_from_logs():
    print("writing the record from two synthetic logs")
    tt = write_log("blockers_tt.txt", "tt", FIGURES)
    cold = write_log("blockers_ss_cold.txt", "ss_cold", dict(FIGURES, tone_200k_mvpp="300"))
    corners = {"tt": blockers.read_log(tt, "tt"), "ss_cold": blockers.read_log(cold, "ss_cold")}
    text = blockers.record_text(corners, "make blockers", "abc1234")
    assert "| tt | 4 | 4.725 | 42.52 | 512.3 | 801 | above 1600 |" in text
    assert "| ss_cold | 4 | 4.725 | 42.52 | 300 | 801 | above 1600 |" in text
    assert "transistors, extracted VDTAs and mirror bank, the rest schematic" in text
    assert "abc1234" in text and "`make blockers`" in text


def test_incomplete_logs_fail():
    with pytest.raises(blockers.BlockersError, match="not found"):
        blockers.read_log(os.path.join(CASES, "blockers_absent.txt"), "tt")
    missing = {key: value for key, value in FIGURES.items() if key != "tone_1m_mvpp"}
    path = write_log("blockers_tt.txt", "tt", missing)
    with pytest.raises(blockers.BlockersError, match="1m tone"):
        blockers.read_log(path, "tt")
    both = dict(FIGURES, tone_1m_above_mvpp="1600")
    path = write_log("blockers_tt.txt", "tt", both)
    with pytest.raises(blockers.BlockersError, match="1m tone"):
        blockers.read_log(path, "tt")
    path = write_log("blockers_tt.txt", "tt", dict(FIGURES, fc_mhz="garbled"))
    with pytest.raises(blockers.BlockersError, match="not a number"):
        blockers.read_log(path, "tt")
    path = os.path.join(CASES, "blockers_tt.txt")
    with open(path, "w") as handle:
        handle.write("SIGNOFF ERROR records/rufion_blockers.toml: bench blockers failed\n")
    with pytest.raises(blockers.BlockersError, match="SIGNOFF ERROR"):
        blockers.read_log(path, "tt")


def test_record_takes_the_commit_of_the_runs(tmp_path):
    logs = tmp_path / "runs"
    logs.mkdir()
    body = ", ".join(f"{key}={value}" for key, value in FIGURES.items())
    (logs / "tt.log").write_text(f"blockers tt: {body}\nNot a sign-off.\n")
    output = tmp_path / "blockers.md"
    assert blockers.main(["record", str(logs / "tt.log"), "--output", str(output)]) == 1
    (logs / "commit.txt").write_text("abc1234\n")
    assert blockers.main(["record", str(logs / "tt.log"), "--output", str(output)]) == 0
    assert "| commit | abc1234 |" in output.read_text()
    text = output.read_text()
    assert "above 1600 means" in text
