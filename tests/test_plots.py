"""Plot readers and computations on synthetic records"""

import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SPEC = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "scripts", "plots.py"))
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

COMMAND = ("signoff sim -j 1 --samples 0 records/rufion_plots.toml response --corner tt "
           "--at trim_force=3,4 --out build/records/response_tt")


def write_case(name, text):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def bandpass_db(freq, fc, q, gain):
    x = freq / fc
    return 20 * np.log10(gain / np.sqrt(1 + q * q * (x - 1 / x) ** 2))


# Model THD record

def test_model_thd_known_values():
    print("reading a model THD record with comments")
    path = write_case("model_thd_known.csv",
                      "# Verilog-A model at tt\namplitude_mvpp,thd_pct\n10,0.02\n# mid\n50,0.09\n200,1.5\n")
    amplitude, thd = plots.read_model_thd(path)
    assert list(amplitude) == [10, 50, 200]
    assert list(thd) == [0.02, 0.09, 1.5]


@pytest.mark.parametrize("name, text", [
    ("swapped_header", "thd_pct,amplitude_mvpp\n10,0.02\n50,0.09\n"),
    ("no_header", "10,0.02\n50,0.09\n"),
    ("word", "amplitude_mvpp,thd_pct\n10,0.02\n50,high\n"),
    ("three_fields", "amplitude_mvpp,thd_pct\n10,0.02,1\n50,0.09,1\n"),
    ("one_row", "amplitude_mvpp,thd_pct\n10,0.02\n"),
    ("nan", "amplitude_mvpp,thd_pct\n10,0.02\n50,nan\n"),
    ("falling", "amplitude_mvpp,thd_pct\n50,0.09\n10,0.02\n"),
    ("comments_only", "# nothing recorded\n"),
])
def test_model_thd_garbled_fails(name, text):
    print(f"reading a garbled model THD record ({name})")
    path = write_case(f"model_thd_{name}.csv", text)
    with pytest.raises(plots.InputError):
        plots.read_model_thd(path)


def test_model_thd_missing_fails():
    with pytest.raises(plots.InputError, match="not found"):
        plots.read_model_thd(os.path.join(CASES, "no_such_model_thd.csv"))


# Supply rejection curve

def test_rejection_known_answer():
    print("rejection of a flat -30 dB supply path against a 1.6x passband")
    freq = np.logspace(5, math.log10(2e7), 701)
    signal = {"frequency": freq, "vdb(out)": bandpass_db(freq, 5e6, 2.5, 1.6)}
    supply_db = np.full_like(freq, -30.0)
    supply_db[freq > 1e7] = -20.0
    supply = {"frequency": freq.copy(), "vdb(out)": supply_db}
    _, rejection, passband = plots.rejection_curve(signal, supply)
    assert passband == pytest.approx(20 * math.log10(1.6), abs=0.02)
    assert rejection[0] == pytest.approx(34.08, abs=0.02)
    assert np.min(rejection) == pytest.approx(24.08, abs=0.02)


def test_rejection_frequency_mismatch_fails():
    freq = np.logspace(5, 7, 201)
    signal = {"frequency": freq, "vdb(out)": bandpass_db(freq, 1e6, 2.5, 1.0)}
    supply = {"frequency": freq * 1.01, "vdb(out)": np.zeros_like(freq)}
    with pytest.raises(plots.InputError, match="differ"):
        plots.rejection_curve(signal, supply)


# Record logs

def test_record_log_points_and_folder():
    print("reading a signoff sim log with two forced codes")
    path = write_case("record_known.log", "\n".join([
        COMMAND,
        "response tt trim_force=3.0: trim_code=3",
        "response tt trim_force=4.0: trim_code=4, search_fpk=4.1e+06..5.2e+06",
        "row trim_code, met on the schematic: 3 (at least 1, at most 6) at tt trim_force=3.0",
        "Not a sign-off. Schematic of rufion_ref, rufion_buffer; runs in build/records/response_tt/spec",
    ]) + "\n")
    log = plots.read_record_log(path)
    assert log["bench"] == "response"
    assert log["failures"] == []
    assert log["points"] == {("tt", "trim_force=3.0"): {"trim_code": "3"},
                             ("tt", "trim_force=4.0"): {"trim_code": "4", "search_fpk": "4.1e+06..5.2e+06"}}
    assert plots.point_folder("tt", "trim_force=3.0") == "tt_trim_force_3.0"
    assert plots.point_folder("tt", "temp=-40 trim_force=3.0") == "tt_temp_-40_trim_force_3.0"
    assert plots.point_folder("ss_hot") == "ss_hot"


def test_record_failed_run_fails():
    print("a run that printed no figures must not be drawn")
    os.makedirs(os.path.join(CASES, "records"), exist_ok=True)
    write_case(os.path.join("records", "response_tt.log"), "\n".join([
        COMMAND,
        "response tt trim_force=3.0: trim_code=3",
        "response tt trim_force=4.0: ngspice failed, see run.log",
    ]) + "\n")
    records = plots.Records(os.path.join(CASES, "records"))
    with pytest.raises(plots.InputError, match="failed runs"):
        records.point("response_tt", "tt", "trim_force=3.0")


def test_record_log_without_command_fails():
    path = write_case("record_no_command.log", "response tt trim_force=3.0: trim_code=3\n")
    with pytest.raises(plots.InputError, match="signoff sim"):
        plots.read_record_log(path)


def test_command_bench():
    assert plots.command_bench(COMMAND) == "response"
    assert plots.command_bench("signoff sim --schematic signoff/rufion.toml psrr --corner tt") == "psrr"
    assert plots.command_bench("signoff sim signoff/rufion.toml") is None


# Whole script

def test_empty_records_fail(tmp_path):
    print("drawing from an empty records folder must exit non-zero")
    records = tmp_path / "records"
    records.mkdir()
    output = tmp_path / "plots"
    code = plots.main(["--records", str(records), "--output", str(output)])
    assert code == 1
    readme = (output / "README.md").read_text()
    assert "## Not drawn" in readme
    assert "no model THD record" in readme
    assert not list(output.glob("*.png"))
