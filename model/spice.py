import math
import os
import re
import subprocess
from pathlib import Path

from model.netlist import ModelError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run(deck_text, folder, name):
    """Run a deck in batch mode in its own folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    # The kit's spiceinit builds its OSDI paths from PDK.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"{name}: ngspice did not run: {error}") from error
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode:
        raise ModelError(f"{name}: ngspice exited with status {done.returncode}")
    return done.stdout


def figures(text, names):
    """The values printed as NAME = number for every name asked for; anything else wrong fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if re.search(r"\berror\b|Error|failed|too small|singular|without convergence|interrupted", line):
            raise ModelError(f"log line {number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"log line {number}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"log line {number}: {match.group(1)} is {value}")
        if match.group(1) in found and found[match.group(1)] != value:
            raise ModelError(f"{match.group(1)} is printed twice with different values")
        found[match.group(1)] = value
    missing = sorted(set(names) - set(found))
    if missing:
        raise ModelError(f"log has no {', '.join(missing)}")
    return found


def table(path, columns):
    """A wrdata file: rows of numbers, COLUMNS of them on each, nothing else."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{path} line {number} is not numbers: {line.strip()!r}") from None
        if len(values) != columns:
            raise ModelError(f"{path} line {number} has {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise ModelError(f"{path} is empty")
    return rows
