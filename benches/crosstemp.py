#!/usr/bin/env python3
"""Calibrate at the far end of the temperature range, then read every word at this corner with that tap."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sevrow import measure  # noqa: E402
from sevrow.decks import DeckError, simulate, standard_cells  # noqa: E402
from sevrow.encode import TableError, read_words  # noqa: E402

WORDS = ROOT / "tables" / "cos32.hex"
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


def main():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    here = float(environment("SIGNOFF_TEMP"))
    other = HOT if here < (COLD + HOT) / 2 else COLD
    try:
        cells = standard_cells(header)
        words = read_words(WORDS)

        simulate(folder / "calibrate", ROOT / "benches" / "read.sp", other, {}, header, netlist, cells)
        record = measure.load(folder / "calibrate" / "read.data")
        _, first_tap = measure.calibration(record)
        tap = first_tap + 1

        bits = {f"tap{bit}": tap >> bit & 1 for bit in range(measure.TAP_BITS)}
        simulate(folder / "read", ROOT / "benches" / "fixed_tap.sp", here, bits, header, netlist, cells)
        figures = measure.fixed_figures(measure.load(folder / "read" / "fixed.data"), words)
    except (measure.MeasureError, TableError, DeckError) as error:
        fail(str(error))

    print(f"calibrated_at = {other:g}")
    print(f"tap = {tap}")
    sys.stdout.write(measure.format_figures(figures))


if __name__ == "__main__":
    main()
