"""ngspice in batch mode, one thread a run, and the figures that a deck prints."""

import math
import os
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name):
    """Write DECK as FOLDER/NAME.sp, run it there and return its log."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SimulationError(f"cannot start ngspice ({error.strerror})") from None

    log = result.stdout
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with status {result.returncode}, see {name}.log")
    found = error_line(log)
    if found:
        raise SimulationError(f"{path}: {found[1]}")
    return log


def error_line(log):
    """The first line of LOG that reports an error, as (line number, text), or None."""
    # ngspice keeps going after many errors, so a run that printed one has failed
    for number, line in enumerate(log.splitlines(), 1):
        if re.search(r"\berror\b", line, re.IGNORECASE):
            return number, line.strip()
    return None


def figures(log, names):
    """The values printed as `name = number` for each of NAMES; a missing or bad one fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{match.group(1)}: not a number in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"{match.group(1)}: {match.group(2)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return found
