"""Tests of the results table."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import results  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def write_values(name, rows):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, where, value in rows:
            handle.write(f'{row},"{where}",{value},,schematic\n')
    return path


def every_row(value=1.0):
    """Every row at every corner, with each row's place token where it has one."""
    rows = []
    for row, _, _, _, *token in results.ROWS:
        for corner in results.CORNERS:
            rows.append((row, f"{corner} temp=-40.0 {token[0]}" if token else corner, value))
    return rows


def test_startup_keeps_the_slowest_ramp_in_either_order():
    for order in ((6.1, 8.9), (8.9, 6.1)):
        rows = every_row() + [("startup_time", "tt ramp=1u", order[0]),
                              ("startup_time", "tt ramp=10u", order[1])]
        rows = [row for row in rows if not (row[0] == "startup_time" and row[1] == "tt")]
        text = results.table(results.read_values(write_values("results_startup.txt", rows)))
        line = next(line for line in text.splitlines() if line.startswith("| start-up"))
        assert line.split("|")[3].strip() == "8.9"


def test_headroom_keeps_the_smallest_margin():
    rows = [row for row in every_row() if row[0] != "headroom"]
    rows += [("headroom", c, v) for c, v in zip(results.CORNERS, (58.0, 47.4, 44.9, 47.9, 44.6))]
    text = results.table(results.read_values(write_values("results_headroom.txt", rows)))
    line = next(line for line in text.splitlines() if "saturation margin" in line)
    assert [field.strip() for field in line.split("|")[3:8]] == ["58.0", "47.4", "44.9", "47.9", "44.6"]


def test_mismatch_is_printed_in_percent():
    rows = [row for row in every_row() if row[0] != "q_mismatch"]
    rows.append(("q_mismatch", "tt, sigma/mean of 30 samples", 0.0105))
    text = results.table(results.read_values(write_values("results_mismatch.txt", rows)))
    assert "| Q mismatch, sigma over mean | at most 5 % | 1.05 % |" in text


def test_a_missing_row_fails():
    rows = [row for row in every_row() if row[0] != "model_agreement"]
    with pytest.raises(results.ResultsError):
        results.table(results.read_values(write_values("results_missing.txt", rows)))


def test_a_garbled_value_fails():
    path = write_values("results_garbled.txt", every_row() + [("power", "tt", "2.3x")])
    with pytest.raises(results.ResultsError):
        results.read_values(path)
    with pytest.raises(results.ResultsError):
        results.read_values(os.path.join(CASES, "no_such_values.txt"))


def test_a_document_without_markers_fails():
    path = os.path.join(CASES, "results_document.txt")
    with open(path, "w") as handle:
        handle.write("# A document\n")
    with pytest.raises(results.ResultsError):
        results.replace_block(path, "| table |")
    with open(path, "w") as handle:
        handle.write(f"before\n{results.BEGIN}\nold\n{results.END}\nafter\n")
    results.replace_block(path, "| table |")
    with open(path) as handle:
        assert handle.read() == f"before\n{results.BEGIN}\n| table |\n{results.END}\nafter\n"


def test_fast_cold_thd_prints_each_supply_on_its_own_line():
    rows = [row for row in every_row() if row[0] != "thd_fast_cold"]
    rows += [("thd_fast_cold", "ff_hot temp=-40.0 vdd=1.62", 1.078),
             ("thd_fast_cold", "ff_hot temp=-40.0 vdd=1.98", 1.004)]
    text = results.table(results.read_values(write_values("results_fast_cold.txt", rows)))
    assert "| THD at ff, -40 C, 1.62 V (%) | at most 1 |  |  |  | 1.08 |  |" in text
    assert "| THD at ff, -40 C, 1.98 V (%) | at most 1 |  |  |  | 1.00 |  |" in text


def test_a_missing_supply_point_fails():
    rows = [row for row in every_row() if not (row[0] == "thd_fast_cold" and "vdd=1.62" in row[1])]
    with pytest.raises(results.ResultsError):
        results.table(results.read_values(write_values("results_no_low_supply.txt", rows)))
