"""Crossings runner on its own configuration and on synthetic signoff output"""

import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "scripts", "crossings.py"))
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)


def configuration():
    files = crossings.load_toml(crossings.CONFIG)
    corners = {corner["name"]: corner for corner in files[0][1]["corner"]}
    return files, corners


# Configuration

def test_crossings_stay_out_of_signoff():
    print("checking that the crossings add corners beside the sign-off ones")
    files, corners = configuration()
    assert not crossings.CONFIG.startswith("signoff/")
    signoff_corners = {corner["name"] for path, data in files[1:] for corner in data.get("corner", [])}
    assert signoff_corners and not signoff_corners & set(corners)
    assert len(corners) == 10
    assert set(crossings.FORCED_CODES) <= set(corners)


def test_rows_come_from_the_limit_files():
    files, _ = configuration()
    rows = crossings.read_rows(files)
    names = {row["name"] for judged in rows.values() for row in judged}
    assert {"centre_frequency", "quality_factor", "headroom", "trim_code", "thd"} <= names
    assert "q_mismatch" not in names
    assert all("min" in row or "max" in row for judged in rows.values() for row in judged)
    assert any(row["file"] == "signoff/rufion.limits.toml" for row in rows["ac.fc_mhz"])


def test_forced_code_skips_startup():
    _, corners = configuration()
    crossing = next(iter(crossings.FORCED_CODES))
    ac = crossings.command_for(crossing, corners[crossing], "ac", [])
    startup = crossings.command_for(crossing, corners[crossing], "startup", ["ramp=10u"])
    assert ac[-2:] == ["--at", "trim_force=7"]
    assert "trim_force=7" not in " ".join(startup) and startup[-2:] == ["--at", "ramp=10u"]
    thd = crossings.command_for("ss_cold_1v98", corners["ss_cold_1v98"], "thd", ["temp={temp}"])
    assert thd[-2:] == ["--at", "temp=-40"]
    assert f"{crossings.RUNS}/ss_cold_1v98/thd" in thd


# Output of signoff sim

def test_figures_and_verdicts_are_read():
    print("parsing a synthetic signoff sim output")
    output = "\n".join([
        "ac tt_rc_low trim_force=7.0: search_fpk=3.4e+06..6.1e+06, trim_code=7, fc_mhz=6.15, q=1.2",
        "row centre_frequency, missed on the schematic: 6.15 MHz (at least 4, at most 6) at tt_rc_low",
        "row quality_factor, not measured: 1 of 1 runs gave no value: at tt_rc_low",
        "row trim_code, met on the schematic: 7 (at least 1, at most 6) at tt_rc_low",
        "Not a sign-off. Schematic of rufion_ref; runs in build/crossings/tt_rc_low/ac/spec",
    ])
    result = crossings.parse_output("ac", "tt_rc_low", output, 1)
    assert result["figures"] == {"search_fpk": "3.4e+06..6.1e+06", "trim_code": "7",
                                 "fc_mhz": "6.15", "q": "1.2"}
    assert result["failures"] == []
    assert result["verdicts"]["centre_frequency"][0] == "missed"
    assert result["verdicts"]["quality_factor"][0] == "not measured"
    row = {"name": "trim_code", "min": 1, "max": 6}
    assert crossings.result_text(row, result, 7) == "not judged, code forced"
    assert crossings.result_text(dict(row, name="centre_frequency"), result, None) == "missed"


def test_crashes_are_kept():
    output = ("headroom ss_rc_low: the command of bench headroom exited with 1: headroom.py: "
              "ngspice: Error: no such vector; see build/crossings/ss_rc_low/headroom/command.log\n"
              "row headroom, not measured: 1 of 1 runs gave no value: at ss_rc_low\n")
    result = crossings.parse_output("headroom", "ss_rc_low", output, 0)
    assert result["figures"] == {}
    assert len(result["failures"]) == 1 and "no such vector" in result["failures"][0]
    error = crossings.parse_output("ac", "tt_rc_low", "SIGNOFF ERROR: bad configuration\n", 2)
    assert error["failures"] == ["SIGNOFF ERROR: bad configuration"]
    silent = crossings.parse_output("ac", "tt_rc_low", "", 1)
    assert silent["failures"] == ["no figures printed, signoff exited with 1"]
