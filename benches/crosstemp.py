#!/usr/bin/env python3
"""Calibrate at the far end of the temperature range, then read every word at this corner with that tap."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sevrow import measure  # noqa: E402
from sevrow.encode import TableError, netlist_words  # noqa: E402

ROM = ROOT / "spice" / "rom_core.spice"
COLD = -40.0
HOT = 125.0


def fail(message):
    print(f"crosstemp: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; run this bench through signoff")
    return value


def standard_cells(header):
    # the header names the kit's model files, and the hd cells sit beside them in the same kit
    match = re.search(r"^\.include\s+(\S+?)/libs\.tech/", header.read_text(), re.MULTILINE)
    if not match:
        fail(f"{header}: no kit path in the header")
    path = Path(match.group(1)) / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        fail(f"{path}: no such file")
    return path


def simulate(folder, deck, temperature, params, header, netlist, cells):
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.read_text().replace("$ROOT", str(ROOT)).splitlines()
    text = [
        lines[0],
        f".include {header}",
        f".temp {temperature:g}",
        f".include {netlist}",
        f".include {cells}",
        *(f".param {name}={value}" for name, value in params.items()),
        *lines[1:],
    ]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice exit code {result.returncode}; see {folder / 'run.log'}")


def main():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    here = float(environment("SIGNOFF_TEMP"))
    other = HOT if here < (COLD + HOT) / 2 else COLD
    cells = standard_cells(header)

    try:
        words = netlist_words(ROM)

        simulate(folder / "calibrate", ROOT / "benches" / "read.sp", other, {}, header, netlist, cells)
        record = measure.load(folder / "calibrate" / "read.data")
        _, first_tap = measure.calibration(record)
        tap = first_tap + 1

        bits = {f"tap{bit}": tap >> bit & 1 for bit in range(measure.TAP_BITS)}
        simulate(folder / "read", ROOT / "benches" / "fixed_tap.sp", here, bits, header, netlist, cells)
        figures = measure.fixed_figures(measure.load(folder / "read" / "fixed.data"), words)
    except (measure.MeasureError, TableError) as error:
        fail(str(error))

    print(f"calibrated_at = {other:g}")
    print(f"tap = {tap}")
    sys.stdout.write(measure.format_figures(figures))


if __name__ == "__main__":
    main()
