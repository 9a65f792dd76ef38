"""Measurement code against synthetic records of known answer."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "measure.py")


def run(*args):
    print("running measure.py", *args)
    result = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def write_table(name, names, columns):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def bandpass_db(freq, fc, q, gain):
    x = freq / fc
    return 20 * np.log10(gain / np.sqrt(1 + q * q * (x - 1 / x) ** 2))


# Frequency response

@pytest.mark.parametrize("fc, q, gain", [(5.0e6, 2.5, 1.6), (4.2e6, 1.25, 0.8)])
def test_ac_bandpass(fc, q, gain):
    freq = np.logspace(5, 8, 3001)
    path = write_table(f"bandpass_{fc:.0f}_{q}.txt", ["frequency", "vdb(out)"],
                       [freq, bandpass_db(freq, fc, q, gain)])
    code, figures, _ = run("ac", path)
    assert code == 0
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=2e-3)
    assert figures["q"] == pytest.approx(q, rel=1e-2)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.02)


def test_ac_peak_at_edge_fails():
    freq = np.logspace(5, 8, 301)
    path = write_table("edge_peak.txt", ["frequency", "vdb(out)"], [freq, -np.log10(freq)])
    code, _, error = run("ac", path)
    assert code != 0 and "edge" in error


# Supply rejection, worst point first and last

@pytest.mark.parametrize("where", ["first", "last"])
def test_psrr_worst_point(where):
    freq = np.logspace(5, np.log10(2e7), 201)
    signal = bandpass_db(freq, 5e6, 2.5, 1.6)
    supply = np.full_like(freq, -40.0)
    vcm = np.full_like(freq, -60.0)
    index = 0 if where == "first" else -1
    supply[index] = -22.0
    vcm[index] = -47.0
    signal_path = write_table(f"psrr_signal_{where}.txt", ["frequency", "vdb(out)"], [freq, signal])
    supply_path = write_table(f"psrr_supply_{where}.txt", ["frequency", "vdb(out)", "vdb(xdut.vcm)"],
                              [freq, supply, vcm])
    code, figures, _ = run("psrr", signal_path, supply_path)
    assert code == 0
    passband = 20 * math.log10(1.6)
    assert figures["rejection_db"] == pytest.approx(passband + 22.0, abs=0.05)
    assert figures["vcm_db"] == pytest.approx(-47.0, abs=1e-6)
    assert figures["supply_worst_mhz"] == pytest.approx(freq[index] / 1e6, rel=1e-6)


# Distortion

def test_thd_known_harmonics():
    frequency = 5e6
    step = 1 / (frequency * 200)
    time = np.arange(0, 12 / frequency + step / 2, step)
    signal = (0.8 + 0.02 * np.sin(2 * math.pi * frequency * time)
              + 0.0004 * np.sin(2 * math.pi * 2 * frequency * time + 0.3)
              + 0.0003 * np.cos(2 * math.pi * 3 * frequency * time))
    path = write_table("sine_harmonics.txt", ["time", "v(out)"], [time, signal])
    code, figures, _ = run("thd", path, str(frequency))
    assert code == 0
    assert figures["thd_pct"] == pytest.approx(100 * math.hypot(0.0004, 0.0003) / 0.02, rel=1e-3)


def test_thd_wrong_frequency_is_not_a_pass():
    frequency = 5e6
    step = 1 / (frequency * 200)
    time = np.arange(0, 12 / frequency + step / 2, step)
    signal = 0.02 * np.sin(2 * math.pi * frequency * time)
    path = write_table("sine_pure.txt", ["time", "v(out)"], [time, signal])
    code, figures, _ = run("thd", path, str(frequency * 2 / 3))
    assert code != 0 or figures["thd_pct"] > 50


def test_thd_non_uniform_samples_fail():
    frequency = 5e6
    time = np.sort(np.random.default_rng(1).uniform(0, 12 / frequency, 2400))
    signal = 0.02 * np.sin(2 * math.pi * frequency * time)
    path = write_table("sine_non_uniform.txt", ["time", "v(out)"], [time, signal])
    code, _, error = run("thd", path, str(frequency))
    assert code != 0 and "not uniform" in error


# Noise

def test_noise_white_density():
    freq = np.logspace(5, 8, 301)
    density = np.full_like(freq, 50e-9)
    path = write_table("noise_white.txt", ["frequency", "onoise_spectrum"], [freq, density])
    summary = os.path.join(CASES, "noise_summary.txt")
    with open(summary, "w") as handle:
        handle.write("onoise_total = 1.6e-04\n")
        handle.write("onoise_total_m.xdut.xbq.xm1.msky130_fd_pr__nfet_01v8 = 3.0e-05\n")
        handle.write("onoise_total_m.xdut.xbq.xm1.msky130_fd_pr__nfet_01v8_id = 2.9e-05\n")
        handle.write("onoise_total_m.xdut.xbq.xm2.msky130_fd_pr__nfet_01v8 = 4.0e-05\n")
        handle.write("onoise_total_rsrc = 1.0e-05\n")
        handle.write("onoise_total.m.xdut.xql1.msky130_fd_pr__nfet_01v8 = 6.0e-06\n")
        handle.write("onoise_total.m.xdut.xmlead.msky130_fd_pr__nfet_01v8 = 8.0e-06\n")
    code, figures, _ = run("noise", path, "--summary", summary)
    assert code == 0
    assert figures["output_uvrms"] == pytest.approx(50e-9 * math.sqrt(9e6) * 1e6, rel=1e-6)
    assert figures["share_vdta_bq_uvrms"] == pytest.approx(50.0, rel=1e-6)
    assert figures["share_source_uvrms"] == pytest.approx(10.0, rel=1e-6)
    assert figures["share_leads_uvrms"] == pytest.approx(10.0, rel=1e-6)


def test_noise_sloped_density():
    freq = np.logspace(5, 8, 3001)
    density = 1e-7 * np.sqrt(1e6 / freq)
    path = write_table("noise_sloped.txt", ["frequency", "onoise_spectrum"], [freq, density])
    code, figures, _ = run("noise", path)
    assert code == 0
    expected = 1e-7 * math.sqrt(1e6 * math.log(10))
    assert figures["output_uvrms"] == pytest.approx(expected * 1e6, rel=1e-3)


# Selectivity and power

def test_function_selectivity_and_power():
    step = 1e-9
    time = np.arange(0, 30e-6 + step / 2, step)
    tones = lambda a1, a5, a25: (a1 * np.sin(2 * math.pi * 1e6 * time)
                                 + a5 * np.sin(2 * math.pi * 5e6 * time)
                                 + a25 * np.sin(2 * math.pi * 25e6 * time))
    source = 0.9 + tones(0.01, 0.01, 0.01)
    output = 0.3 + tones(0.001, 0.016, 0.002)
    vdd = np.full_like(time, 1.8)
    current = np.full_like(time, -1.0e-3)
    path = write_table("function_tones.txt", ["time", "v(src)", "v(out)", "v(vdd)", "vsupply#branch"],
                       [time, source, output, vdd, current])
    code, figures, _ = run("function", path, "--window", "20e-6")
    assert code == 0
    assert figures["selectivity_db"] == pytest.approx(20 * math.log10(16 / 2), abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)


# Settled power

def power_record(name, current_of_time, pilot_out=0.008):
    step = 1e-9
    time = np.arange(0, 8e-6 + step / 2, step)
    source = 0.9 + 0.01 * np.sin(2 * math.pi * 5e6 * time)
    output = 0.4 + pilot_out * np.sin(2 * math.pi * 5e6 * time + 0.3)
    vdd = np.full_like(time, 1.8)
    return write_table(name, ["time", "v(src)", "v(out)", "v(vdd)", "vsupply#branch"],
                       [time, source, output, vdd, current_of_time(time)])


def test_power_settled():
    path = power_record("power_settled.txt", lambda t: np.where(t < 3e-6, -0.3e-3, -1.0e-3))
    code, figures, _ = run("power", path)
    assert code == 0
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["pilot_gain_db"] == pytest.approx(20 * math.log10(0.8), abs=0.01)


def test_power_reads_the_last_window():
    path = power_record("power_step.txt", lambda t: np.where(t < 6.5e-6, -0.5e-3, -1.0e-3))
    code, _, error = run("power", path, "--drift", "100")
    assert code == 0
    path = power_record("power_late.txt", lambda t: np.where(t < 7e-6, -1.0e-3, -1.002e-3))
    code, figures, _ = run("power", path)
    assert code == 0
    assert figures["power_mw"] == pytest.approx(1.8036, abs=5e-4)
    assert figures["power_drift_pct"] == pytest.approx(0.1996, rel=1e-2)


def test_power_unsettled_fails():
    path = power_record("power_ramp.txt", lambda t: -1e-3 * t / 8e-6)
    code, _, error = run("power", path)
    assert code == 1
    assert "not settled" in error


def test_power_dead_filter_fails():
    path = power_record("power_dead.txt", lambda t: np.full_like(t, -1e-6), pilot_out=1e-5)
    code, _, error = run("power", path)
    assert code == 1
    assert "not running" in error


def test_power_missing_column_fails():
    path = write_table("power_garbled.txt", ["time", "v(vdd)"], [np.arange(10) * 1e-9, np.ones(10)])
    code, _, error = run("power", path)
    assert code == 1
    assert "missing columns" in error


# Step response

@pytest.mark.parametrize("q", [2.5, 20.0])
def test_ring_ratio(q):
    frequency = 5e6
    step = 1e-10
    time = np.arange(0, 3e-6, step)
    start = 1e-6
    after = np.clip(time - start, 0, None)
    omega = 2 * math.pi * frequency
    signal = 0.3 + np.where(time >= start, 0.01 * np.exp(-omega * after / (2 * q)) * np.sin(omega * after), 0)
    path = write_table(f"step_q{q}.txt", ["time", "v(out)"], [time, signal])
    frequency_file = os.path.join(CASES, f"step_q{q}_frequency.txt")
    with open(frequency_file, "w") as handle:
        handle.write(f"fsig = {frequency}\n")
    code, figures, _ = run("step", path, str(start), "--frequency-from", frequency_file)
    assert code == 0
    assert figures["ring_ratio"] == pytest.approx(math.exp(-math.pi / q), rel=0.03)


# Bad input

def test_missing_file_fails():
    code, _, error = run("ac", os.path.join(CASES, "no_such_file.txt"))
    assert code != 0 and "not found" in error


def test_empty_file_fails():
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, "empty.txt")
    open(path, "w").close()
    code, _, error = run("ac", path)
    assert code != 0 and "fewer than two" in error


def test_garbled_file_fails():
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, "garbled.txt")
    with open(path, "w") as handle:
        handle.write("frequency vdb(out)\n1e6 -3.0\n2e6 abc\n3e6 -4.0\n")
    code, _, error = run("ac", path)
    assert code != 0 and "not a number" in error


def test_missing_column_fails():
    freq = np.logspace(5, 8, 31)
    path = write_table("wrong_column.txt", ["frequency", "vdb(other)"], [freq, -np.log10(freq)])
    code, _, error = run("ac", path)
    assert code != 0 and "missing columns" in error
