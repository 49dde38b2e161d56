"""Writing and running ngspice decks from a command bench's header and netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class DeckError(Exception):
    pass


def fail(bench, message):
    """End a command bench with its name and the reason, and a non-zero status for signoff."""
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def environment(bench, name):
    """A variable that signoff sets for a command bench; the bench fails without it."""
    value = os.environ.get(name)
    if not value:
        fail(bench, f"{name} is not set; run this bench through signoff")
    return value


def standard_cells(header):
    # the header names the kit's model files, and the hd cells sit beside them in the same kit
    match = re.search(r"^\.include\s+(\S+?)/libs\.tech/", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise DeckError(f"{header}: no kit path in the header")
    path = Path(match.group(1)) / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise DeckError(f"{path}: no such file")
    return path


def write_deck(folder, deck, temperature, params, header, netlist, cells, edit=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if edit:
        lines = edit(lines)
    text = [
        lines[0],
        f".include {header}",
        f".temp {temperature:g}",
        f".include {netlist}",
        f".include {cells}",
        *(f".param {name}={value}" for name, value in params.items()),
        *lines[1:],
    ]
    path = folder / "run.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(folder, deck, temperature, params, header, netlist, cells, edit=None):
    """Run one deck at the given temperature in folder, after edit on its lines; return the path of its log."""
    write_deck(folder, deck, temperature, params, header, netlist, cells, edit)
    log_path = Path(folder) / "run.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DeckError(f"ngspice exit code {result.returncode}; see {log_path}")
    return log_path


def figures(log_path):
    """Figures echoed as 'name = value'; any ngspice error line voids the run."""
    values = {}
    for number, line in enumerate(Path(log_path).read_text().splitlines(), start=1):
        if line.startswith("Error"):
            raise DeckError(f"{log_path}:{number}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckError(f"{log_path}:{number}: not a number: {line.strip()}") from None
    return values
