#!/usr/bin/env python3
"""Run the taps deck at both ends of the temperature range and print the swing ratio, hot over cold, at taps 1 to 4."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sevrow import decks  # noqa: E402
from sevrow.decks import DeckError, figures, simulate, standard_cells  # noqa: E402

BENCH = "tapratio"

COLD = -40.0
HOT = 125.0
TAPS = range(1, 5)


def fail(message):
    decks.fail(BENCH, message)


def environment(name):
    return decks.environment(BENCH, name)


def swings(values, where):
    names = [f"swing_mv_tap{tap}" for tap in TAPS]
    missing = [name for name in names if name not in values]
    if missing:
        raise DeckError(f"{where}: no figure {' '.join(missing)}")
    return [values[name] for name in names]


def ratios(hot, cold):
    for tap, swing in zip(TAPS, cold):
        if swing <= 0:
            raise DeckError(f"swing at tap {tap} at {COLD:g} C is {swing:g} mV, no ratio")
    return [h / c for h, c in zip(hot, cold)]


def main():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    deck = ROOT / "benches" / "taps.sp"
    try:
        cells = standard_cells(header)
        cold = swings(figures(simulate(folder / "cold", deck, COLD, {}, header, netlist, cells)), "cold run")
        hot = swings(figures(simulate(folder / "hot", deck, HOT, {}, header, netlist, cells)), "hot run")
        result = ratios(hot, cold)
    except DeckError as error:
        fail(str(error))

    for tap, c, h, r in zip(TAPS, cold, hot, result):
        print(f"swing_cold_mv_tap{tap} = {c:.2f}")
        print(f"swing_hot_mv_tap{tap} = {h:.2f}")
        print(f"ratio_tap{tap} = {r:.4f}")
    print(f"ratio_min = {min(result):.4f}")
    print(f"ratio_max = {max(result):.4f}")


if __name__ == "__main__":
    main()
