import importlib.util
from pathlib import Path

import pytest

from sevrow.decks import DeckError

ROOT = Path(__file__).resolve().parents[1]
POWER = ROOT / "benches" / "power.sp"

spec = importlib.util.spec_from_file_location("controller_bench", ROOT / "benches" / "controller.py")
controller = importlib.util.module_from_spec(spec)
spec.loader.exec_module(controller)


def test_power_bench_takes_the_routed_controller():
    lines = controller.routed(POWER.read_text().splitlines())
    text = "\n".join(lines)
    assert "ctrl_cosim" not in text and "ctrl_vvp" not in text and "ctrl_delays" not in text
    assert lines.count(f".include {controller.ROUTED}") == 1
    instance = [number for number, line in enumerate(lines) if "vddl 0 sevrow_ctrl" in line]
    assert len(instance) == 1 and lines[instance[0] - 1].startswith("xctrl clkg rst_n pd")
    assert sum(line.startswith(".save i(vddl) v(vdd) ") for line in lines) == 1
    tran = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran + 1:tran + 5] == controller.MEASURE


def test_measurement_integrates_the_controller_supply_over_the_macro_window():
    assert "-v(vdd) * i(vddl)" in controller.MEASURE[0]
    assert "from=2200n to=34200n" in controller.MEASURE[1]
    assert "/ 32 * 1e12" in controller.MEASURE[2]


@pytest.mark.parametrize("drop", ["xctrl", ".save"])
def test_deck_without_a_controller_or_save_line_fails(drop):
    lines = [line for line in POWER.read_text().splitlines()
             if not line.startswith(drop) and not (drop == "xctrl" and line.endswith("ctrl_cosim"))]
    with pytest.raises(DeckError):
        controller.routed(lines)
