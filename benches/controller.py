#!/usr/bin/env python3
"""The power bench with the controller's routed cells in place of its co-simulation, for the controller's energy per read."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sevrow import decks  # noqa: E402
from sevrow.decks import DeckError, figures, simulate, standard_cells  # noqa: E402

BENCH = "controller"
ROUTED = ROOT / "build" / "flow" / "sevrow_ctrl.spice"
COSIM = ("ctrl_delays.inc", "ctrl_cosim.inc", ".model ctrl_vvp")

# vddl feeds the controller alone, over the same 32 reads as the macro's figures
MEASURE = [
    "let p_controller = -v(vdd) * i(vddl)",
    "meas tran e_controller integ p_controller from=2200n to=34200n",
    "let controller_pj = e_controller / 32 * 1e12",
    'echo "controller_pj = $&controller_pj"',
]


def routed(lines):
    out = [line for line in lines if not any(part in line for part in COSIM)]
    at = out.index(next(line for line in out if line.startswith(".include") and "sevrow.spice" in line)) + 1
    out.insert(at, f".include {ROUTED}")
    for number, line in enumerate(out):
        if line.startswith(".save "):
            out[number] = line.replace(".save ", ".save i(vddl) ", 1)
        if line.startswith("+") and line.rstrip().endswith("vddl 0 ctrl_cosim"):
            out[number] = line.rstrip().replace("ctrl_cosim", "sevrow_ctrl")
    tran = next(number for number, line in enumerate(out) if line.split()[:1] == ["tran"])
    out[tran + 1:tran + 1] = MEASURE
    if sum(line.endswith("vddl 0 sevrow_ctrl") for line in out) != 1 or sum(".save i(vddl)" in line for line in out) != 1:
        raise DeckError("the power bench no longer has one controller instance and one .save line to edit")
    return out


def main():
    header = decks.environment(BENCH, "SIGNOFF_HEADER")
    netlist = decks.environment(BENCH, "SIGNOFF_NETLIST")
    folder = Path(decks.environment(BENCH, "SIGNOFF_DIR"))
    temperature = float(decks.environment(BENCH, "SIGNOFF_TEMP"))
    if not ROUTED.is_file():
        decks.fail(BENCH, f"{ROUTED.relative_to(ROOT)} is missing; run make flow")
    try:
        log = simulate(folder / "power", ROOT / "benches" / "power.sp", temperature, {}, header, netlist,
                       standard_cells(header), routed)
        values = figures(log)
    except DeckError as error:
        decks.fail(BENCH, str(error))
    for name in ("controller_pj", "energy_pj"):
        if name not in values:
            decks.fail(BENCH, f"{name} missing from {log}")
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    main()
