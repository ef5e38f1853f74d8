"""Figures printed by one bench run, for the sweep records."""

import csv
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")


def figures(folder):
    """Every 'name = number' line that a run's deck, post script or command printed, in order."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = Path(folder) / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def kept_rows(path, column, rerun):
    """Rows of an existing record whose `column` names none of the benches run again."""
    path = Path(path)
    if not path.exists():
        return []
    with path.open() as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    return [row for row in rows[1:] if row[column] not in rerun]


def without_rerun_failures(rows, rerun, reason_column=4):
    """Rows less the failure lines whose reason points at a run folder of a bench run again."""
    return [row for row in rows
            if not (row[0] == "row" and any(f"/spec/{bench}/" in row[reason_column] for bench in rerun))]


def signoff_sim(arguments, label):
    """Run `signoff sim` with the arguments, print its command and the tail of its output, return its status."""
    command = ["signoff", "sim", *arguments]
    print(f"{label}: running", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout[-3000:] + result.stderr[-2000:], flush=True)
    return result.returncode
