"""ngspice runs of the project's decks inside a command bench."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unable to open|undefined parameter|unable to find definition|too (few|many) parameters|failed!",
                   re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run failed or printed less than it should."""


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.I | re.M)


def subcircuits(path):
    """Names of the subcircuits that a file defines, in lower case."""
    return {name.lower() for name in SUBCKT.findall(Path(path).read_text())}


def _expand(text):
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def _flatten(path, given, seen):
    """A file's lines with the project's own includes read in, as signoff reads a deck."""
    lines = []
    for line in _expand(Path(path).read_text()).splitlines():
        match = INCLUDE.match(line)
        target = Path(match.group(1)) if match else None
        if target is None or not target.is_file() or ROOT not in target.resolve().parents:
            lines.append(line)
        elif (names := subcircuits(target)) and names <= given:
            lines.append(f"* {target.name} comes from the bench's cells")
        elif target.resolve() not in seen:
            lines += _flatten(target, given, seen | {target.resolve()})
    return lines


def compose(deck, *includes):
    """A deck's text with files included after its title line: the sign-off header first, then cells.

    The project's own includes are read in, with $ROOT set, and those of cells that the given files already
    define are dropped, as signoff does with a deck.
    """
    given = set().union(*(subcircuits(path) for path in includes if Path(path).is_file()))
    title, *body = _flatten(deck, given, {Path(deck).resolve()})
    return "\n".join([title, *(f'.include "{path}"' for path in includes), *body]) + "\n"


def link_cosim(text, folder):
    """Link each d_cosim program into the run folder, because ngspice lowers the case of a path in a model's strings."""

    def link(match):
        target = Path(match.group(2))
        place = Path(folder) / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'{match.group(1)}./{place.name}"'

    return re.sub(r'((?:sim_args\s*=\s*\[|simulation\s*=)\s*")([^"]*/[^"]+)"', link, text)


def run(text, folder, name, minutes=30):
    """Run one deck in a folder and return its log; any ngspice error fails the run."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"ngspice: {name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, log in {log}")
    found = ERROR.search(output)
    if found:
        line = output[output.rfind("\n", 0, found.start()) + 1:output.find("\n", found.end())]
        raise SimulationError(f"{name}: {line.strip()} (log in {log})")
    return output


def figures(output, names=None):
    """The 'name = number' lines of a log; every name asked for must be there."""
    values = {}
    for line in output.splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                continue
    if names is not None:
        missing = [name for name in names if name not in values]
        if missing:
            raise SimulationError(f"figures missing from the log: {', '.join(missing[:6])}")
    return values


def bench_files():
    """Header and cell netlist that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set: run this through signoff") from None
