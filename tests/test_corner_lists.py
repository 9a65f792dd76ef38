"""Corner lists of the scripts and the Makefile against the lock"""

import os
import re
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import error_budget  # noqa: E402
import model  # noqa: E402
import plots  # noqa: E402
import results  # noqa: E402


def locked_corners():
    with open(os.path.join(ROOT, "signoff", "corners.toml"), "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def makefile_list(name):
    with open(os.path.join(ROOT, "Makefile")) as handle:
        match = re.search(rf"^{name} := (.*)$", handle.read(), re.M)
    assert match, f"Makefile sets no {name}"
    return match.group(1).split()


@pytest.mark.parametrize("name, corners", [
    ("error_budget.CORNERS", error_budget.CORNERS),
    ("model.CORNERS", model.CORNERS),
    ("plots.CORNERS", plots.CORNERS),
    ("results.CORNERS", results.CORNERS),
])
def test_script_corners_follow_the_lock(name, corners):
    print(f"comparing {name} with signoff/corners.toml")
    assert list(corners) == locked_corners()


@pytest.mark.parametrize("name", ["RECORD_CORNERS", "PLOT_CORNERS", "BUDGET_CORNERS"])
def test_makefile_corners_follow_the_lock(name):
    print(f"comparing the Makefile's {name} with signoff/corners.toml")
    assert makefile_list(name) == locked_corners()


def test_cold_points_follow_the_q_rows():
    print("comparing the error budget's cold points with the Q rows that add a point")
    with open(os.path.join(ROOT, "signoff", "rufion.toml"), "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    rows = {(spec["name"], corner, tuple((key, float(value)) for key, [value] in spec["at"].items()))
            for spec in specs if spec["figure"] == "ac.q" and "at" in spec
            for corner in spec["corners"]}
    budget = {(row, corner, at) for row, (corner, at)
              in zip(error_budget.COLD_ROWS, error_budget.COLD_POINTS.values())}
    assert budget == rows
