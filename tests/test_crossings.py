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


# Benches and points

def test_noise_and_every_ramp_run_at_each_crossing():
    print("listing the runs of one crossing")
    _, corners = configuration()
    benches = [bench for bench, _ in crossings.BENCHES]
    assert "noise" in benches
    ramps = [points for bench, points in crossings.BENCHES if bench == "startup"]
    assert ramps == [["ramp=1u"], ["ramp=10u"], ["ramp=100u"]]
    commands = [crossings.command_for("ss_hot_code7", corners["ss_hot_code7"], bench, points)
                for bench, points in crossings.BENCHES]
    folders = [command[command.index("--out") + 1] for command in commands]
    assert len(set(folders)) == len(folders)
    assert f"{crossings.RUNS}/ss_hot_code7/startup_ramp_100u" in folders
    assert f"{crossings.RUNS}/ss_hot_code7/thd" in folders
    noise = commands[benches.index("noise")]
    assert noise[-2:] == ["--at", "trim_force=7"]


def test_runs_are_chosen_by_bench_or_run_name():
    print("choosing runs by bench and by run name")
    assert len(crossings.chosen_benches(["startup"])) == 3
    assert crossings.chosen_benches(["startup_ramp_1u"]) == [("startup", ["ramp=1u"])]
    assert crossings.chosen_benches(["noise", "ac"]) == [("noise", []), ("ac", [])]
    assert crossings.chosen_benches(["startup_1u"]) == []
    assert crossings.main(["--benches", "startup_1u", "--output", "/dev/null"]) == 2


def test_points_are_compared_by_value():
    print("comparing printed points with the asked ones")
    assert crossings.point_values("ramp=1u temp=-40.0") == {"ramp": 1e-6, "temp": -40.0}
    assert crossings.same_point("ramp=1u", ["ramp=1e-6"])
    assert crossings.same_point("temp=-40.0 trim_force=7.0", ["temp=-40", "trim_force=7"])
    assert crossings.same_point("", [])
    assert not crossings.same_point("temp=-40.0", [])
    assert not crossings.same_point("ramp=10u", ["ramp=1u"])
    assert crossings.point_values("ramp=1x") is None
    assert crossings.point_values("ramp=") is None


# A start-up run at one ramp, as signoff sim printed it at tt_rc_low
STARTUP_OUTPUT = """\
startup tt_rc_low ramp=1u: time_us=5.8189, final_ua=40.986, end_ua=41.016
row startup_time, met on the schematic: 5.8189 us (at most 10) at tt_rc_low ramp=1u
Not a sign-off. Schematic of rufion_ref, rufion_buffer; runs in /tmp/runs/scripts/crossing_startup_tt_rc_low/spec
"""


def test_a_startup_ramp_is_read_and_tabled():
    print("parsing a start-up run at the 1 us ramp and writing its rows")
    files, _ = configuration()
    rows = crossings.read_rows(files)
    result = crossings.parse_output("startup", "tt_rc_low", STARTUP_OUTPUT, 0, ["ramp=1u"])
    assert result["failures"] == [] and result["other_points"] == {}
    assert result["figures"] == {"time_us": "5.8189", "final_ua": "40.986", "end_ua": "41.016"}
    table = crossings.crossing_table([("startup", ["ramp=1u"], result)], rows, None)
    assert "| startup ramp=1u | time_us | 5.8189 | startup_time | at most 10 us | met |" in table
    assert "| startup ramp=1u | final_ua | 40.986 | | | |" in table
    assert crossings.counts([("startup", ["ramp=1u"], result)], rows, None) == (1, 0, 0)


def test_an_added_point_is_kept_apart():
    print("parsing an ac run whose cold Q rows add a -40 C point")
    files, _ = configuration()
    rows = crossings.read_rows(files)
    output = "\n".join([
        "ac ff_hot_1v62: search_fpk=3.4e+06..6.1e+06, trim_code=3, fc_mhz=5.02, q=2.45",
        "ac ff_hot_1v62 temp=-40.0: search_fpk=3.4e+06..6.1e+06, trim_code=3, fc_mhz=5.31, q=2.95",
        "row centre_frequency, met on the schematic: 5.02 MHz (at least 4, at most 6) at ff_hot_1v62",
        "row quality_factor, met on the schematic: 2.45 (at least 2.1, at most 2.9) at ff_hot_1v62",
        "row q_fast_cold, missed on the schematic: 2.95 (at least 2.1, at most 2.9) at ff_hot_1v62 temp=-40.0",
        "row trim_code, met on the schematic: 3 (at least 1, at most 6) at ff_hot_1v62",
    ])
    result = crossings.parse_output("ac", "ff_hot_1v62", output, 1, [])
    assert result["figures"]["q"] == "2.45"
    assert result["other_points"] == {"temp=-40.0": {"search_fpk": "3.4e+06..6.1e+06",
                                                     "trim_code": "3", "fc_mhz": "5.31", "q": "2.95"}}
    table = crossings.crossing_table([("ac", [], result)], rows, None)
    assert "| ac | q | 2.45 | quality_factor | 2.1 to 2.9 | met |" in table
    assert "| ac temp=-40.0 | q | 2.95 | q_fast_cold | 2.1 to 2.9 | missed |" in table
    assert not any(line.startswith("| ac | q |") and "q_fast_cold" in line for line in table)
    assert "| ac temp=-40.0 | fc_mhz | 5.31 | | | |" in table
    assert crossings.counts([("ac", [], result)], rows, None) == (3, 1, 0)


def test_a_garbled_figure_line_fails():
    print("parsing a figure line that is not name=value")
    result = crossings.parse_output("noise", "tt_rc_low", "noise tt_rc_low: output_uvrms 120\n", 0, [])
    assert result["failures"] == ["output_uvrms 120"]
