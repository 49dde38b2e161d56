import pytest

from sevrow.decks import DeckError, figures, standard_cells, write_deck


def test_figures_reads_echoed_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nswing_mv_tap1 = 481.184\nlift_mv = -3.5e1\nnot a figure\n")
    assert figures(log) == {"swing_mv_tap1": 481.184, "lift_mv": -35.0}


def test_figures_refuses_an_error_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("swing_mv_tap1 = 481.184\nError: measure  tsae  when(WHEN) : out of interval\n")
    with pytest.raises(DeckError, match="out of interval"):
        figures(log)


def test_figures_refuses_a_word_as_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("swing_mv_tap1 = nan?\n")
    with pytest.raises(DeckError, match="not a number"):
        figures(log)


def test_standard_cells_needs_the_kit_path(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(DeckError, match="no kit path"):
        standard_cells(header)


def test_standard_cells_needs_the_cell_file(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path}/nokit/libs.tech/combined/models.spice\n")
    with pytest.raises(DeckError, match="no such file"):
        standard_cells(header)


def test_write_deck_sets_the_temperature_after_the_header(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include $ROOT/spice/sevrow.spice\n.end\n")
    path = write_deck(tmp_path / "run", deck, -40, {"tap0": 1}, "h.spice", "n.spice", "c.spice")
    lines = path.read_text().splitlines()
    assert lines[:6] == ["title line", ".include h.spice", ".temp -40", ".include n.spice", ".include c.spice", ".param tap0=1"]
    assert "$ROOT" not in path.read_text()
