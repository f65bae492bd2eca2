# ------------------------------------------------------------------------------
# spicedata.py  Reading ngspice logs and wrdata tables
# ------------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Lines of an ngspice log that make its results worthless; a failed operating
# point that fell back to a transient one is among them.
FAILURES = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                      r"cannot open shared library|message: .*(failed to|cannot open|mismatched)|"
                      r"transient op started|no such vector|measure .* failed|out of interval|is not available|"
                      r"iteration limit reached|transient solution failed|failed to load",
                      re.IGNORECASE | re.MULTILINE)


class MeasurementError(Exception):
    """A bench's output is missing, garbled or cannot give the figure."""


def run_ngspice(deck, text, env=None):
    """Write the deck and run it in its folder; the log's path, or MeasurementError on any failure.

    The error names the first failing line of the log, whole, with its number."""
    deck = Path(deck)
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT, cwd=deck.parent,
                              env=env)
    text = log.read_text(errors="replace")
    found = FAILURES.search(text)
    if found:
        number = text.count("\n", 0, found.start()) + 1
        start = text.rfind("\n", 0, found.start()) + 1
        end = text.find("\n", found.end())
        line = text[start:end if end >= 0 else len(text)].strip()
        raise MeasurementError(f"ngspice failed in {deck.stem} (log line {number}: {line[:300]}); see {log}")
    if done.returncode:
        raise MeasurementError(f"ngspice failed in {deck.stem} (exit {done.returncode}); see {log}")
    return log


def command_line(main, *arguments):
    """Run a bench's main; print its error and exit 1 on any failure to measure."""
    try:
        main(*arguments)
    except (MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)


def read_table(path, columns, min_rows=2):
    """A wrdata file as an array of shape (rows, columns); every cell must be a finite number."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise MeasurementError(f"{path}:{number} has {len(words)} columns, not {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number} is not numeric: {line.strip()[:60]}") from None
        if not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path}:{number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasurementError(f"{path} has {len(rows)} rows, fewer than {min_rows}")
    return np.array(rows)


def log_values(path, names):
    """{name: value} for lines 'name = number' of an ngspice log; each name must appear, with a finite value."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise MeasurementError(f"{path} prints no value of {name}")
        try:
            value = float(matches[-1])
        except ValueError:
            raise MeasurementError(f"{name} in {path} is '{matches[-1]}', not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} in {path} is not finite")
        found[name] = value
    return found
