"""Rufion ngspice runs"""

import collections
import math
import os
import re
import subprocess

TIMEOUT_S = 1800
ERRORS = re.compile(
    r"^\s*(error|fatal)|timestep too small|singular matrix|simulation\(s\) aborted|"
    r"no such (vector|variable)|undefined (parameter|variable)|unknown (model|subckt)|"
    r"could not find",
    re.I | re.M)

Environment = collections.namedtuple("Environment", "header netlist workdir corner trim_force")


class RunError(Exception):
    pass


# Environment of a command bench

def environment():
    """Files, folder, corner and forced trim code that signoff hands a command bench."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise RunError(f"{missing} is not set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise RunError(f"{path}: file not found")
    if not os.path.isdir(workdir):
        raise RunError(f"{workdir}: no such folder")
    return Environment(header, netlist, workdir, corner(None),
                       forced_code(os.environ.get("SIGNOFF_TRIM_FORCE")))


def corner(default):
    return os.environ.get("SIGNOFF_CORNER") or default


def forced_code(text):
    """A forced trim code as signoff gives it, or None when the search is to run."""
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"SIGNOFF_TRIM_FORCE is not a number: {text!r}")
    # -1 is the trim search's own default, which runs the search.
    if not math.isfinite(value) or value != int(value) or not -1 <= value <= 7:
        raise RunError(f"SIGNOFF_TRIM_FORCE {text!r} is neither a code from 0 to 7 nor -1")
    return text


# Runs

def check_output(output, returncode, name, log):
    """Fail on a nonzero exit or on the first ngspice error line in the output."""
    if returncode != 0:
        raise RunError(f"{name}: ngspice exited with {returncode}, see {log}")
    match = ERRORS.search(output)
    if match:
        line = output[output.rfind("\n", 0, match.start()) + 1:].splitlines()[0]
        raise RunError(f"{name}: ngspice: {line.strip()}, see {log}")


def run(deck, workdir, name, outputs=(), log=None, timeout=TIMEOUT_S):
    """Run deck as NAME.sp in workdir and return what ngspice printed, log in NAME.log by default."""
    log = log or f"{name}.log"
    with open(os.path.join(workdir, f"{name}.sp"), "w") as handle:
        handle.write(deck)

    # Clear the listings first, so that one left by an earlier run is never read as this run's.
    for listing in outputs:
        path = os.path.join(workdir, listing)
        if os.path.exists(path):
            os.remove(path)

    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise RunError(f"{name}: ngspice is not on the path")
    except subprocess.TimeoutExpired:
        raise RunError(f"{name}: ngspice ran past {timeout:g} s")
    output = result.stdout + result.stderr
    with open(os.path.join(workdir, log), "w") as handle:
        handle.write(output)
    check_output(output, result.returncode, name, log)

    # check that every listing was written
    for listing in outputs:
        path = os.path.join(workdir, listing)
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise RunError(f"{name}: ngspice wrote no {listing}, see {log}")
    return output
