"""One ngspice batch run and the check of its log, shared by every bench."""

import math
import re
import subprocess
from pathlib import Path

__all__ = ["SimulationError", "run", "check_log", "results"]

# ngspice reports most failures on stdout and may still exit 0, so the log is read
FAILURES = re.compile(
    r"^[ \t]*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"interrupted due to error|no such command|unable to open|double free|segmentation|"
    r"solution failed|cannot open",
    re.I | re.M,
)
DONE = "run_done"
RESULT = re.compile(r"^result (\w+) = (\S+)\s*$", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that crashed, stopped early or printed a failure."""


def check_log(log, name, done=DONE):
    """Raise SimulationError when the log shows a failure or lacks the done marker."""
    found = FAILURES.search(log)
    if found:
        start = log.rfind("\n", 0, found.end() - 1) + 1
        end = log.find("\n", start)
        line = log[start:end if end >= 0 else len(log)]
        raise SimulationError(f"{name}: ngspice printed '{line.strip()}'")
    if done and done not in log:
        raise SimulationError(f"{name}: the run did not reach '{done}'")


def run(folder, name, text, done=DONE, timeout=None):
    """Write folder/name.sp, run ngspice -b there and return its log.

    The deck must echo the done marker after its last analysis, because ngspice can abort a
    transient and still exit 0. The log is kept as folder/name.log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        finished = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                  text=True, errors="replace", timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    log = finished.stdout + finished.stderr
    (folder / f"{name}.log").write_text(log)
    if finished.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {finished.returncode}, see {folder / name}.log")
    check_log(log, name, done)
    return log


def results(log, name, expected):
    """Values of 'result KEY = VALUE' lines; every expected key must be there and numeric."""
    values = {}
    for key, value in RESULT.findall(log):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise SimulationError(f"{name}: result {key} is '{value}', not a finite number")
        values[key] = number
    missing = sorted(set(expected) - set(values))
    if missing:
        raise SimulationError(f"{name}: results missing: {', '.join(missing)}")
    return values

