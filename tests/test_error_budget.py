"""Error budget arithmetic and its run readers"""

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import error_budget  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "error_budget")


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


def test_point_folders_are_told_apart():
    assert error_budget.parse_point("ss_cold", "ss_cold") == ()
    assert error_budget.parse_point("ss_cold_temp_-40", "ss_cold") == (("temp", -40.0),)
    assert error_budget.parse_point("tt_temp_27.0_vdd_1.8", "tt") == (("temp", 27.0), ("vdd", 1.8))
    assert error_budget.parse_point("tt_sample_12", "tt") == (("sample", 12.0),)
    assert error_budget.parse_point("tt_rc_high", "tt") is None
    assert error_budget.parse_point("ss_cold", "ss") is None
