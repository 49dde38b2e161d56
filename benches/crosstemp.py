#!/usr/bin/env python3
"""Calibrate at the far end of the temperature range, then read every word at this corner with that tap."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sevrow import decks, measure  # noqa: E402
from sevrow.decks import DeckError, simulate, standard_cells  # noqa: E402
from sevrow.encode import TableError, netlist_words  # noqa: E402

BENCH = "crosstemp"

ROM = ROOT / "spice" / "rom_core.spice"
COLD = -40.0
HOT = 125.0

# the tap is read at the first CLK rise after READY, so the calibration run goes on a little past READY
AFTER_READY = "30n"


def fail(message):
    decks.fail(BENCH, message)


def environment(name):
    return decks.environment(BENCH, name)


def until_ready(lines):
    runs = [i for i, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    controls = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(runs) != 1 or len(controls) != 1:
        raise DeckError("the calibration deck needs exactly one .control block with one tran line")
    run, control = runs[0], controls[0]
    return [
        *lines[:control],
        ".csparam ready_level={vdd/2}",
        *lines[control:run],
        "stop when v(ready) > $&ready_level when v(rst_n) > $&ready_level",
        lines[run],
        f"let resume_until = time[length(time) - 1] + {AFTER_READY}",
        "delete all",
        "stop when time > $&resume_until",
        "resume",
        *lines[run + 1:],
    ]


def main():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    here = float(environment("SIGNOFF_TEMP"))
    other = HOT if here < (COLD + HOT) / 2 else COLD
    try:
        cells = standard_cells(header)
        words = netlist_words(ROM)

        simulate(folder / "calibrate", ROOT / "benches" / "read.sp", other, {}, header, netlist, cells, until_ready)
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
