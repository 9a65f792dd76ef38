"""Shared ngspice runner against a stand-in ngspice"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ngspice_runner  # noqa: E402

# The stand-in picks its behaviour from the deck's title line.
STAND_IN = """#!/bin/sh
case "$(head -1 "$2")" in
  *good*) echo "0 1" > out.txt; echo "trim_code = 4" ;;
  *error*) echo "0 1" > out.txt; echo "doAnalyses: TRAN:  Timestep too small" ;;
  *vector*) echo "0 1" > out.txt; echo "Error: no such vector v(outp)" ;;
  *hang*) exec sleep 30 ;;
  *silent*) echo "trim_code = 4" ;;
  *empty*) : > out.txt ;;
  *exit*) echo "0 1" > out.txt; exit 1 ;;
  *crash*) kill -SEGV $$ ;;
esac
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A folder to run in, with the stand-in first on the path."""
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(STAND_IN)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    workdir = tmp_path / "run"
    workdir.mkdir()
    return str(workdir)


# Runs

def test_a_good_run_returns_its_output(stand_in):
    print("running a deck that succeeds")
    output = ngspice_runner.run("good deck\n.end\n", stand_in, "good", ["out.txt"])
    assert "trim_code = 4" in output
    assert os.path.isfile(os.path.join(stand_in, "good.sp"))
    with open(os.path.join(stand_in, "good.log")) as handle:
        assert handle.read() == output


def test_a_log_can_take_another_name(stand_in):
    print("running a deck with its log under another name")
    ngspice_runner.run("good deck\n", stand_in, "headroom", ["out.txt"], log="headroom_ngspice.log")
    assert os.path.isfile(os.path.join(stand_in, "headroom_ngspice.log"))


@pytest.mark.parametrize("title, message", [
    ("error", "Timestep too small, see error.log"),
    ("vector", "no such vector"),
])
def test_an_error_line_fails(stand_in, title, message):
    print(f"running a deck whose log carries an ngspice error ({title})")
    with pytest.raises(ngspice_runner.RunError, match=message):
        ngspice_runner.run(f"{title} deck\n", stand_in, title, ["out.txt"])


def test_a_time_out_fails(stand_in):
    print("running a deck that hangs, with a limit of 0.5 s")
    with pytest.raises(ngspice_runner.RunError, match="ran past 0.5 s"):
        ngspice_runner.run("hang deck\n", stand_in, "hang", ["out.txt"], timeout=0.5)


@pytest.mark.parametrize("title", ["silent", "empty"])
def test_a_missing_output_fails(stand_in, title):
    print(f"running a deck that writes no listing ({title})")
    with pytest.raises(ngspice_runner.RunError, match="wrote no out.txt"):
        ngspice_runner.run(f"{title} deck\n", stand_in, title, ["out.txt"])


def test_a_listing_from_an_earlier_run_is_not_taken(stand_in):
    print("running a silent deck over a listing left by an earlier run")
    with open(os.path.join(stand_in, "out.txt"), "w") as handle:
        handle.write("0 1\n")
    with pytest.raises(ngspice_runner.RunError, match="wrote no out.txt"):
        ngspice_runner.run("silent deck\n", stand_in, "silent", ["out.txt"])


@pytest.mark.parametrize("title, message", [("exit", "exited with 1"), ("crash", "exited with -11")])
def test_an_exit_or_a_crash_fails(stand_in, title, message):
    print(f"running a deck that stops ngspice ({title})")
    with pytest.raises(ngspice_runner.RunError, match=message):
        ngspice_runner.run(f"{title} deck\n", stand_in, title, ["out.txt"])


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    print("running with no ngspice on the path")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice_runner.RunError, match="not on the path"):
        ngspice_runner.run("good deck\n", str(tmp_path), "good")


# Environment

@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot_rc_low")
    monkeypatch.delenv("SIGNOFF_TRIM_FORCE", raising=False)
    return monkeypatch


def test_environment_is_read(signoff_environment, tmp_path):
    print("reading the variables that signoff sets")
    found = ngspice_runner.environment()
    assert found.workdir == str(tmp_path)
    assert found.corner == "ss_hot_rc_low"
    assert found.trim_force is None
    signoff_environment.setenv("SIGNOFF_TRIM_FORCE", "7.0")
    assert ngspice_runner.environment().trim_force == "7.0"


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "file not found"),
    ({"SIGNOFF_DIR": "/nonexistent"}, "no such folder"),
    ({"SIGNOFF_TRIM_FORCE": "seven"}, "not a number"),
    ({"SIGNOFF_TRIM_FORCE": "8"}, "neither a code"),
    ({"SIGNOFF_TRIM_FORCE": "-2"}, "neither a code"),
    ({"SIGNOFF_TRIM_FORCE": "2.5"}, "neither a code"),
])
def test_a_missing_or_garbled_variable_fails(signoff_environment, change, message):
    print(f"reading the environment with {change}")
    for name, value in change.items():
        if value is None:
            signoff_environment.delenv(name)
        else:
            signoff_environment.setenv(name, value)
    with pytest.raises(ngspice_runner.RunError, match=message):
        ngspice_runner.environment()
