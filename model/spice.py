"""Running ngspice on the model's block decks and reading what they print."""

import math
import os
import re
import subprocess

import numpy as np

# the same start-up settings as signoff gives its own decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(Exception):
    pass


def run(deck, folder, name):
    """Write DECK as NAME.sp in FOLDER, simulate it in batch mode and return what it printed."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    # ngspice goes on after some errors and still exits 0
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) and "ignored" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()}")
    return result.stdout


def values(output, names, deck="deck"):
    """The last value printed as 'name = number' for each of NAMES."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
        if not matches:
            raise SimulationError(f"{deck}: ngspice printed no {name}")
        try:
            value = float(matches[-1])
        except ValueError:
            raise SimulationError(f"{deck}: {name} is {matches[-1]!r}, not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{deck}: {name} is {value}")
        found[name] = value
    return found


def table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by lower-case name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SimulationError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise SimulationError(f"{path} holds fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise SimulationError(f"{path} has rows of another width than its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise SimulationError(f"{path} has a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} has a value that is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}
