import collections
import re
import time
from pathlib import Path

import gdstk
import pytest

from sevrow import layout
from sevrow.encode import SOURCES, encode_rows, main, read_words

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TABLES = {"cos32": ROOT / "tables" / "cos32.hex", "walking": CASES / "walking.hex", "zeros": CASES / "zeros.hex"}


def lines_of(table):
    return [[SOURCES[token] for token in row] for row in encode_rows(read_words(table), 16)]


def top_of(library):
    return next(cell for cell in library.cells if cell.name == layout.TOP)


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def source_vias(library):
    """{(row, column): line} from the via1 cuts placed in the top cell over the array."""
    core = layout.Core(tuple(layout.LAYERS), 8)
    sites = {}
    for row in range(16):
        for column in range(16):
            for line in layout.LAYERS:
                site = round(core.slot_x(column, line), 4), round(core.stub_y(row, column), 4)
                assert site not in sites
                sites[site] = row, column, line
    found = {}
    for polygon in top_of(library).polygons:
        if (polygon.layer, polygon.datatype) != layout.VIA1:
            continue
        x, y = centre(polygon)
        if y < 0:
            continue
        row, column, line = sites[round(x, 4), round(y, 4)]
        assert (row, column) not in found
        found[row, column] = line
    return found


@pytest.mark.parametrize("name", sorted(TABLES))
def test_one_via_per_cell_on_the_table_line(name):
    rows = lines_of(TABLES[name])
    vias = source_vias(layout.coded(rows))
    assert vias == {(row, 15 - position): line for row, cells in enumerate(rows) for position, line in enumerate(cells)}

    counts = collections.Counter(token for row in encode_rows(read_words(TABLES[name]), 16) for token in row)
    assert collections.Counter(vias.values()) == {SOURCES[token]: count for token, count in counts.items()}


def test_cos32_line_counts():
    counts = collections.Counter(source_vias(layout.coded(lines_of(TABLES["cos32"]))).values())
    assert counts == {"vss": 62, "slv": 64, "sla": 65, "slb": 65}


def shapes(library):
    found = collections.defaultdict(set)
    for polygon in top_of(library).get_polygons():
        found[polygon.layer, polygon.datatype].add(tuple(round(value, 4) for point in polygon.points for value in point))
    return found


def test_tables_differ_only_in_via1():
    first, second = (shapes(layout.coded(lines_of(TABLES[name]))) for name in ("cos32", "walking"))
    changed = {layer for layer in first.keys() | second.keys() if first[layer] != second[layer]}
    assert changed == {layout.VIA1}


def test_every_port_is_labelled_on_its_metal(tmp_path):
    assert main([str(TABLES["cos32"]), "--out", str(tmp_path / "rom_core.spice")]) == 0
    ports = re.search(r"^\.subckt rom_core (.*)$", (tmp_path / "rom_core.spice").read_text(), re.M)[1].split()
    library = gdstk.read_gds(str(tmp_path / "rom_core.gds"))
    top = top_of(library)
    drawing = {label: metal for metal, label in layout.LABEL.items()}
    flat = collections.defaultdict(list)
    for polygon in top.get_polygons():
        flat[polygon.layer, polygon.datatype].append(polygon)

    placed = collections.defaultdict(list)
    for text in top.labels:
        metal = drawing[text.layer, text.texttype]
        assert any(polygon.contain(text.origin) for polygon in flat[metal]), text.text
        placed[text.text].append(metal)
    assert sorted(placed) == sorted(ports)
    assert all(len(metals) == 1 for metals in placed.values())


def test_core_size():
    (x0, y0), (x1, y1) = top_of(layout.coded(lines_of(TABLES["cos32"]))).bounding_box()
    assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (28.89, 81.56)


@pytest.mark.parametrize("rows, message", [
    ([["vss"] * 16] * 15, "expected 16 rows of 16 cells"),
    ([["vss"] * 16] * 15 + [["vss"] * 15 + ["vdd"]], "unknown source lines vdd"),
])
def test_bad_rows_are_refused(rows, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.coded(rows)


def test_missing_folder_is_refused(tmp_path, capsys):
    with pytest.raises(layout.LayoutError, match="no folder"):
        layout.write(layout.plain(), tmp_path / "absent" / "rom_plain.gds")

    out = tmp_path / "rom_core.spice"
    assert main([str(TABLES["cos32"]), "--out", str(out), "--gds", str(tmp_path / "absent" / "rom_core.gds")]) == 2
    error = capsys.readouterr().err
    assert "no folder" in error and error.count("\n") == 1
    assert not out.exists()

    assert layout.main(["render", str(tmp_path / "absent.gds"), str(tmp_path / "core.png")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_same_table_draws_the_same_bytes(tmp_path):
    # make rom runs again before make model; the datasheet checks that the drawing is the one the runs read
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    layout.write(layout.coded(lines_of(TABLES["cos32"])), first)
    time.sleep(1.1)  # GDSII stores its time to the second
    layout.write(layout.coded(lines_of(TABLES["cos32"])), second)
    assert first.read_bytes() == second.read_bytes()
