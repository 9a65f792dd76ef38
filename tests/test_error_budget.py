"""Error budget arithmetic and its run readers"""

import math
import os
import shutil
import statistics
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import error_budget  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "error_budget")
EXPECTED = os.path.join(ROOT, "tests", "expected", "error_budget.md")


def fresh_runs(name):
    folder = os.path.join(CASES, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    return folder


def write_ac_run(runs, name, corner, fc="4.7253", q="2.4123", code="4", csv_fc=None):
    """A run folder as signoff sim leaves it, with one ac point at the corner."""
    with open(os.path.join(runs, f"{name}.log"), "w") as handle:
        handle.write(f"signoff sim -j 1 --samples 0 signoff/rufion.toml ac --corner {corner} "
                     f"--out build/budget/{name}\n")
    point = os.path.join(runs, name, "spec", "ac", corner)
    os.makedirs(point)
    with open(os.path.join(point, "post.log"), "w") as handle:
        handle.write(f"fc_mhz = {fc}\nq = {q}\ngain_db = -1.3641\n")
    with open(os.path.join(point, "run.log"), "w") as handle:
        handle.write("Note: Starting true gmin stepping\ntrim_code = " + code + "\n")
    with open(os.path.join(runs, name, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n"
                     f"centre_frequency,{corner},{csv_fc or fc},MHz,schematic\n"
                     f"quality_factor,{corner},{q},,schematic\n"
                     f"trim_code,{corner},{code}.0,,schematic\n")


def write_codes_run(runs, name, corner, values, codes=None):
    """A run of forced codes at the trim point, one point folder for each code."""
    with open(os.path.join(runs, f"{name}.log"), "w") as handle:
        handle.write(f"signoff sim -j 1 --samples 0 signoff/rufion.toml ac --corner {corner} --schematic "
                     "--at temp=27 --at vdd=1.8 --at trim_force=0,1,2,3,4,5,6,7 "
                     f"--out build/budget/{name}\n")
    rows = ["row,where,value,unit,netlist"]
    for forced, fc in values.items():
        code = forced if codes is None else codes[forced]
        point = os.path.join(runs, name, "spec", "ac", f"{corner}_temp_27.0_trim_force_{forced}.0_vdd_1.8")
        os.makedirs(point)
        with open(os.path.join(point, "post.log"), "w") as handle:
            handle.write(f"fc_mhz = {fc}\nq = 2.2315\n")
        with open(os.path.join(point, "run.log"), "w") as handle:
            handle.write(f"forcing trim code {code}, search skipped\ntrim_code = {code}\n")
        rows.append(f"centre_frequency,{corner} temp=27.0 trim_force={forced}.0 vdd=1.8,{fc},MHz,schematic")
    with open(os.path.join(runs, name, "spec", "values.csv"), "w") as handle:
        handle.write("\n".join(rows) + "\n")


def write_phase_run(runs, name, corner, folder, drop=None):
    """A model_phase run with the figures that scripts/model.py prints."""
    with open(os.path.join(runs, f"{name}.log"), "w") as handle:
        handle.write(f"signoff sim -j 1 --samples 0 records/rufion_model.toml model_phase --corner {corner} "
                     f"--out build/budget/{name}\n")
    figures = {"trim_code": "2", "transistor_fc_mhz": "4.7897", "transistor_q": "2.6673",
               "fc_mhz": "4.775", "q": "2.685", "no_phase_fc_mhz": "4.672", "no_phase_q": "1.99",
               "phase_fc_pct": "2.2", "phase_q_pct": "34.9", "ideal_fc_mhz": "4.75", "ideal_q": "3.03",
               "residual_fc_pct": "0.53", "residual_q_pct": "-11.4"}
    figures.pop(drop, None)
    point = os.path.join(runs, name, "spec", "model_phase", folder)
    os.makedirs(point)
    with open(os.path.join(point, "command.log"), "w") as handle:
        handle.write("model: trim code 2\n" + "".join(f"{key} = {value}\n" for key, value in figures.items()))


# fc of the forced codes at tt, 27 C and 1.80 V
TT_CODES = {0: 3.3679, 1: 3.6336, 2: 3.9514, 3: 4.3255, 4: 4.7979, 5: 5.3776, 6: 6.1626, 7: 7.2669}


# Arithmetic

def test_lines_telescope_to_the_deviation():
    print("splitting 4.75 MHz against 5 MHz into three lines")
    lines, total, deviation = error_budget.telescope(5.0, 4.8, 4.7, 4.75)
    assert lines["trim"] == pytest.approx(-0.2)
    assert lines["drift"] == pytest.approx(-0.1)
    assert lines["extraction"] == pytest.approx(0.05)
    assert total == pytest.approx(-0.25)
    assert total == pytest.approx(deviation)


def test_worst_pair_does_not_depend_on_order():
    print("picking the extreme corners from two orders")
    lines = {"tt": {"trim": -0.20, "drift": 0.00, "extraction": -0.07},
             "ss_hot": {"trim": -0.06, "drift": -0.28, "extraction": -0.07},
             "ff_hot": {"trim": 0.06, "drift": -0.19, "extraction": -0.08}}
    deviations = {point: sum(values.values()) for point, values in lines.items()}
    forward = error_budget.spread_split(lines, deviations)
    backward = error_budget.spread_split(dict(reversed(list(lines.items()))),
                                         dict(reversed(list(deviations.items()))))
    assert forward == backward
    high, low, shares, spread = forward
    assert (high, low) == ("ff_hot", "ss_hot")
    assert spread == pytest.approx(0.20)
    assert sum(shares.values()) == pytest.approx(spread)
    assert shares["drift"] == pytest.approx(0.09)


def test_crossings_count_only_past_the_corners():
    assert error_budget.beyond([4.6, 5.0], [4.7, 4.9]) == 0.0
    assert error_budget.beyond([4.6, 5.0], [4.5, 5.2]) == pytest.approx(0.3)


def test_mismatch_enters_at_both_ends():
    assert error_budget.total_spread(0.4, 0.0) == pytest.approx(0.4)
    assert error_budget.total_spread(0.3, 0.4 / 6) == pytest.approx(0.5)


def test_code_step_straddles_the_target():
    print("finding the code step across 5 MHz, codes rising and falling")
    assert error_budget.code_step(TT_CODES, 5.0) == (4, 5, pytest.approx(0.5797))
    falling = {code: TT_CODES[7 - code] for code in TT_CODES}
    assert error_budget.code_step(falling, 5.0) == (3, 2, pytest.approx(0.5797))
    backward = dict(reversed(list(TT_CODES.items())))
    assert error_budget.code_step(backward, 5.0) == error_budget.code_step(TT_CODES, 5.0)


@pytest.mark.parametrize("change", [
    {"drop": 3},
    {"swap": (4, 5)},
    {"scale": 2.0},
])
def test_a_bad_code_sweep_fails(change):
    print(f"finding the code step with {change}")
    values = dict(TT_CODES)
    if "drop" in change:
        del values[change["drop"]]
    if "swap" in change:
        first, second = change["swap"]
        values[first], values[second] = values[second], values[first]
    if "scale" in change:
        values = {code: value * change["scale"] for code, value in values.items()}
    with pytest.raises(error_budget.BudgetError):
        error_budget.code_step(values, 5.0)


def test_widest_step_does_not_depend_on_order():
    print("picking the widest code step from two orders")
    steps = {"tt": (4, 5, 0.5797), "ss_cold": (5, 6, 0.61), "ss_hot": (5, 6, 0.61), "ff_hot": (2, 3, 0.42)}
    forward = error_budget.widest_step(steps)
    backward = error_budget.widest_step(dict(reversed(list(steps.items()))))
    assert forward == backward == "ss_hot"
    with pytest.raises(error_budget.BudgetError):
        error_budget.widest_step({})


def test_trim_band_adds_in_worst_case():
    print("adding the trim band, the other lines and mismatch within one code")
    worst, total = error_budget.trim_total(0.58, 0.40, 0.02, 0.0, 0.1 / 6)
    assert worst == pytest.approx(1.0)
    assert total == pytest.approx(math.hypot(1.0, 0.1))


# Readers

def test_a_good_run_is_read():
    print("reading a synthetic ac run")
    runs = fresh_runs("good")
    write_ac_run(runs, "ac_tt", "tt")
    command, points = error_budget.read_ac(runs, "ac_tt", "tt", [()])
    assert command.endswith("--out build/budget/ac_tt")
    assert points[()] == {"fc": 4.7253, "q": 2.4123, "code": 4}


def test_a_missing_run_fails():
    print("reading a run that was not made")
    runs = fresh_runs("missing")
    with pytest.raises(error_budget.BudgetError, match="was not made"):
        error_budget.read_ac(runs, "ac_tt", "tt", [()])
    write_ac_run(runs, "ac_tt", "tt")
    with pytest.raises(error_budget.BudgetError, match="no ac point"):
        error_budget.read_ac(runs, "ac_tt", "tt", [(("temp", -40.0),)])
    with pytest.raises(error_budget.BudgetError):
        error_budget.read_runs(runs)


@pytest.mark.parametrize("fault", [
    {"fc": "nan"},
    {"fc": "abc"},
    {"fc": "0"},
    {"code": "4.5"},
    {"csv_fc": "4.9"},
])
def test_a_garbled_run_fails(fault):
    print(f"reading a run with {fault}")
    runs = fresh_runs("garbled")
    write_ac_run(runs, "ac_tt", "tt", **fault)
    with pytest.raises(error_budget.BudgetError):
        error_budget.read_ac(runs, "ac_tt", "tt", [()])


def test_a_missing_figure_fails():
    runs = fresh_runs("no_figure")
    write_ac_run(runs, "ac_tt", "tt")
    with open(os.path.join(runs, "ac_tt", "spec", "ac", "tt", "post.log"), "w") as handle:
        handle.write("fc_mhz = 4.7253\n")
    with pytest.raises(error_budget.BudgetError, match="no q"):
        error_budget.read_ac(runs, "ac_tt", "tt", [()])


def test_forced_codes_are_read():
    print("reading a synthetic run of forced codes")
    runs = fresh_runs("codes")
    write_codes_run(runs, "codes_tt", "tt", TT_CODES)
    command, points = error_budget.read_codes(runs, "codes_tt", "tt")
    assert "trim_force=0,1,2,3,4,5,6,7" in command
    assert sorted(points) == list(range(8))
    assert points[5]["fc"] == 5.3776


def test_a_missing_code_fails():
    print("reading a run of forced codes without code 3")
    runs = fresh_runs("missing_code")
    write_codes_run(runs, "codes_tt", "tt", {code: fc for code, fc in TT_CODES.items() if code != 3})
    with pytest.raises(error_budget.BudgetError, match="no run of code 3"):
        error_budget.read_codes(runs, "codes_tt", "tt")


def test_a_code_that_was_not_forced_fails():
    print("reading a run whose code 6 reports code 5")
    runs = fresh_runs("unforced_code")
    write_codes_run(runs, "codes_tt", "tt", TT_CODES, codes={**{code: code for code in TT_CODES}, 6: 5})
    with pytest.raises(error_budget.BudgetError, match="forced code"):
        error_budget.read_codes(runs, "codes_tt", "tt")


def test_model_phase_is_read_at_a_point():
    print("reading model_phase at ff_hot taken to -40 C")
    runs = fresh_runs("phase")
    write_phase_run(runs, "phase_fast_cold", "ff_hot", "ff_hot_temp_-40.0")
    command, figures = error_budget.read_phase(runs, "phase_fast_cold", *error_budget.FAST_COLD)
    assert "model_phase" in command
    assert figures["ideal_q"] == 3.03
    assert figures["residual_q_pct"] == -11.4
    assert figures["code"] == 2
    with pytest.raises(error_budget.BudgetError, match="no model_phase point"):
        error_budget.read_phase(runs, "phase_fast_cold", "ff_hot")


def test_a_model_phase_without_residual_fails():
    runs = fresh_runs("phase_residual")
    write_phase_run(runs, "phase_tt", "tt", "tt", drop="residual_fc_pct")
    with pytest.raises(error_budget.BudgetError, match="no residual_fc_pct"):
        error_budget.read_phase(runs, "phase_tt", "tt")


def test_point_folders_are_told_apart():
    assert error_budget.parse_point("ss_cold", "ss_cold") == ()
    assert error_budget.parse_point("tt_temp_27.0_trim_force_4.0_vdd_1.8", "tt") == (
        ("temp", 27.0), ("trim_force", 4.0), ("vdd", 1.8))
    assert error_budget.parse_point("tt_trim_force_4.0_temp_27.0", "tt") == (
        ("temp", 27.0), ("trim_force", 4.0))
    assert error_budget.parse_point("tt_trim_force", "tt") is None
    assert error_budget.parse_point("tt_4.0", "tt") is None
    assert error_budget.parse_point("ss_cold_temp_-40", "ss_cold") == (("temp", -40.0),)
    assert error_budget.parse_point("tt_temp_27.0_vdd_1.8", "tt") == (("temp", 27.0), ("vdd", 1.8))
    assert error_budget.parse_point("tt_sample_12", "tt") == (("sample", 12.0),)
    assert error_budget.parse_point("tt_rc_high", "tt") is None
    assert error_budget.parse_point("ss_cold", "ss") is None


# A whole set of runs

def write_run(runs, name, command, bench, points, csv_rows=(), figures_file="post.log"):
    """Log, point folders and values.csv of one signoff sim run, points keyed by folder name."""
    with open(os.path.join(runs, f"{name}.log"), "w") as handle:
        handle.write(command + f" --out build/budget/{name}\n")
    for folder, (post, run) in points.items():
        point = os.path.join(runs, name, "spec", bench, folder)
        os.makedirs(point)
        with open(os.path.join(point, figures_file), "w") as handle:
            handle.write("".join(f"{key} = {value}\n" for key, value in post.items()))
        if run is not None:
            with open(os.path.join(point, "run.log"), "w") as handle:
                handle.write("".join(f"{key} = {value}\n" for key, value in run.items()))
    with open(os.path.join(runs, name, "spec", "values.csv"), "w") as handle:
        handle.write("\n".join(["row,where,value,unit,netlist", *csv_rows]) + "\n")


def ac_point(fc, q, code):
    return {"fc_mhz": f"{fc:.4f}", "q": f"{q:.4f}", "gain_db": "-1.3641"}, {"trim_code": code}


def ac_rows(where, fc, q, code):
    return [f"centre_frequency,{where},{fc:.4f},MHz,extracted",
            f"quality_factor,{where},{q:.4f},,extracted",
            f"trim_code,{where},{code}.0,,extracted"]


def nearest_code(codes, target):
    return min(codes, key=lambda code: (abs(codes[code] - target), code))


def build_budget_case(runs):
    """Every run that error_budget.py reads, with figures that move smoothly from corner to corner."""
    shutil.rmtree(runs, ignore_errors=True)
    os.makedirs(runs)
    with open(os.path.join(runs, "commit.txt"), "w") as handle:
        handle.write("abc1234\n M spice/rufion.sp\n")
    ac = "signoff sim -j 1 --samples 0 signoff/rufion.toml ac --corner {corner}"
    trim_at = "--at temp=27 --at vdd=1.8"

    for index, corner in enumerate(error_budget.CORNERS):
        scale = 0.95 + 0.025 * index
        codes = {code: fc * scale for code, fc in TT_CODES.items()}
        trimmed = nearest_code(codes, 5.0)
        trim_fc, trim_q = codes[trimmed], 2.45 - 0.02 * index
        schematic = {(): (trim_fc - 0.07 * index + 0.01, trim_q + 0.03 * index)}
        cold = {kind: at for kind, (name, at) in error_budget.COLD_POINTS.items() if name == corner}
        for kind, at in cold.items():
            schematic[at] = (trim_fc + 0.18, trim_q + 0.21) if kind == "fast_cold" else (
                trim_fc + 0.12, trim_q + 0.09)
        extracted = {at: (fc - 0.06 - 0.01 * index, q - 0.04 + 0.005 * index)
                     for at, (fc, q) in schematic.items()}

        # write runs 1 and 2, extracted and schematic
        for name, figures, extra in ((f"ac_{corner}", extracted, ""),
                                     (f"schematic_{corner}", schematic, " --schematic")):
            points, rows = {}, []
            for at, (fc, q) in figures.items():
                folder = corner + "".join(f"_{key}_{value:.1f}" for key, value in at)
                where = corner + "".join(f" {key}={value:.1f}" for key, value in at)
                points[folder] = ac_point(fc, q, trimmed)
                rows += ac_rows(where, fc, q, trimmed) if not at else [
                    f"{row},{where},{q:.4f},,extracted" for row in error_budget.COLD_ROWS]
            write_run(runs, name, ac.format(corner=corner) + extra, "ac", points, rows)

        # write run 3, the trim point
        write_run(runs, f"trim_point_{corner}", ac.format(corner=corner) + f" --schematic {trim_at}",
                  "ac", {f"{corner}_temp_27.0_vdd_1.8": ac_point(trim_fc, trim_q, trimmed)})

        # write run 4, the model phase
        for name, at in [(f"phase_{corner}", ())] + [(f"phase_{kind}", at) for kind, at in cold.items()]:
            fc, q = extracted[at]
            folder = corner + "".join(f"_{key}_{value:.1f}" for key, value in at)
            command = (f"signoff sim -j 1 --samples 0 records/rufion_model.toml model_phase "
                       f"--corner {corner}" + "".join(f" --at {key}={value:g}" for key, value in at))
            figures = {"trim_code": trimmed, "transistor_fc_mhz": f"{fc:.4f}",
                       "transistor_q": f"{q:.4f}", "fc_mhz": f"{fc * 1.004:.4f}",
                       "q": f"{q * 0.99:.4f}", "no_phase_fc_mhz": f"{fc * 0.98:.4f}",
                       "no_phase_q": f"{q * 0.75:.4f}", "phase_fc_pct": f"{2.0 + 0.1 * index:.2f}",
                       "phase_q_pct": f"{30.0 + 2.5 * index:.2f}", "ideal_fc_mhz": f"{fc * 0.995:.4f}",
                       "ideal_q": f"{q * 1.12:.4f}", "residual_fc_pct": f"{0.5 - 0.1 * index:.2f}",
                       "residual_q_pct": f"{-11.0 + 0.4 * index:.2f}"}
            write_run(runs, name, command, "model_phase", {folder: (figures, None)},
                      figures_file="command.log")

        # write run 7, the forced codes
        points, rows = {}, []
        for code, fc in codes.items():
            where = f"{corner} temp=27.0 trim_force={code}.0 vdd=1.8"
            points[where.replace(" ", "_").replace("=", "_")] = ac_point(fc, 2.2 + 0.01 * code, code)
            rows.append(f"centre_frequency,{where},{fc:.4f},MHz,schematic")
        write_run(runs, f"codes_{corner}", ac.format(corner=corner) + f" --schematic {trim_at} "
                  "--at trim_force=0,1,2,3,4,5,6,7", "ac", points, rows)

    # write run 5, the crossings
    for index, crossing in enumerate(error_budget.CROSSINGS):
        fc, q = 4.62 + 0.11 * index, 2.36 + 0.05 * index
        write_run(runs, f"crossing_{crossing}",
                  f"signoff sim -j 1 --samples 0 crossings/rufion_crossings.toml ac --corner {crossing}",
                  "ac", {crossing: ac_point(fc, q, 4)}, ac_rows(crossing, fc, q, 4))

    # write run 6, mismatch samples on two codes
    corner = error_budget.MISMATCH_CORNER
    points, q_values = {}, []
    for sample in range(1, error_budget.MISMATCH_SAMPLES + 1):
        code = 5 if sample % 3 == 0 else 4
        fc = (4.71 if code == 4 else 5.31) + 0.004 * (sample % 7 - 3)
        q = 2.40 + 0.003 * (sample % 5 - 2) + 0.02 * (code - 4)
        points[f"{corner}_sample_{sample}"] = ac_point(fc, q, code)
        q_values.append(float(f"{q:.4f}"))
    ratio = statistics.stdev(q_values) / statistics.fmean(q_values)
    write_run(runs, f"mismatch_{corner}", f"signoff sim -j 2 signoff/rufion.toml ac --corner {corner}",
              "ac", points, [f"q_mismatch,{corner},{ratio:.6g},,extracted"])
    return runs


def test_the_document_is_unchanged(tmp_path):
    print("writing the error budget from a synthetic set of runs and comparing it with the kept page")
    runs = build_budget_case(os.path.join(CASES, "document"))
    output = tmp_path / "error_budget.md"
    assert error_budget.main(["--runs", runs, "--output", str(output)]) == 0
    with open(EXPECTED, "rb") as handle:
        expected = handle.read()
    assert output.read_bytes() == expected


def test_a_missing_run_stops_the_document(tmp_path):
    print("writing the error budget without the mismatch run")
    runs = build_budget_case(os.path.join(CASES, "document_without_mismatch"))
    shutil.rmtree(os.path.join(runs, f"mismatch_{error_budget.MISMATCH_CORNER}"))
    output = tmp_path / "error_budget.md"
    assert error_budget.main(["--runs", runs, "--output", str(output)]) == 1
    assert not output.exists()
