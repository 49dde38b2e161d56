import importlib.util
from pathlib import Path

import pytest

from sevrow.decks import DeckError

SPEC = importlib.util.spec_from_file_location("tapratio", Path(__file__).resolve().parents[1] / "benches" / "tapratio.py")
tapratio = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tapratio)


def test_ratios_hot_over_cold():
    assert tapratio.ratios([95, 200, 300, 400], [100, 200, 250, 500]) == pytest.approx([0.95, 1.0, 1.2, 0.8])


def test_ratio_needs_a_positive_cold_swing():
    with pytest.raises(DeckError, match="tap 2"):
        tapratio.ratios([95, 200, 300, 400], [100, -5, 250, 500])


def test_swings_need_every_tap():
    values = {"swing_mv_tap1": 1.0, "swing_mv_tap2": 2.0, "swing_mv_tap4": 4.0}
    with pytest.raises(DeckError, match="swing_mv_tap3"):
        tapratio.swings(values, "cold run")


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        tapratio.main()
    assert exit_info.value.code != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
