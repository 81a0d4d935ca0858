import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER}|nan|-?inf)\s*$", re.IGNORECASE | re.MULTILINE)

# a line that voids a run, whatever ngspice's exit status
FAILURES = [
    r"^\s*error\b",
    r"^\s*fatal\b",
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"run simulation\(s\) aborted",
    r"singular matrix",
    r"no such vector",
    r"is not available",
    r"measure .* failed",
    r"could not find",
    r"unknown subckt",
    r"too few parameters",
]
FAILURE = re.compile("|".join(f"(?:{pattern})" for pattern in FAILURES), re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """A simulation that did not run, failed or left a figure unread."""


def values(text):
    """Every 'name = number' line of an ngspice log, the last one of each name."""
    found = {}
    for name, number in VALUE.findall(text):
        value = float(number)
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {number}")
        found[name.lower()] = value
    return found


def require(found, names, where):
    """The named figures, each of which must have been printed."""
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"{where} printed no {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def failures(text):
    """Lines of a log that show a failed simulation."""
    return [match.group(0).strip() for match in FAILURE.finditer(text)]


def deck(template, header, netlist, parameters=None, control=""):
    """A deck from a template: its title line, the corner's header and cells, then its body.

    parameters become .param lines ahead of the body; control, if given, is placed before
    the template's .end (the template then has none of its own).
    """
    lines = Path(template).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{template} has no title line")
    title, body = lines[0], "\n".join(lines[1:])
    settings = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    parts = [title, f'.include "{header}"', f'.include "{netlist}"', *settings, body]
    if control:
        if re.search(r"(?im)^\.end\s*$", body):
            raise SimulationError(f"{template} ends itself, so the control section cannot follow")
        parts += [control, ".end"]
    return "\n".join(parts) + "\n"


def run(text, folder, name):
    """Write the deck into folder as NAME.sp, run ngspice there and return its log."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    environment = dict(os.environ, ROOT=str(ROOT), OPENBLAS_NUM_THREADS="1")
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise SimulationError(f"ngspice did not start: {error}") from error
    log_text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice stopped with status {done.returncode} on {deck_path}")
    found = failures(log_text)
    if found:
        raise SimulationError(f"{deck_path}: {found[0]}")
    return log_text
