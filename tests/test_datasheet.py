import json
import math
import types
from pathlib import Path

import numpy as np
import pytest

from sevrow import datasheet
from sevrow import model as read_model
from sevrow.datasheet import DatasheetError, Document, Line, Model, Run, Sources, load_config, read_values


def model_fixture(name):
    """A corner of round figures near those of tt, for model.json files written by the model's own save."""
    figures = {
        "cell_current": 15.9e-6,
        "cell_sigma": 0.0085,
        "bitline_capacitance": 35e-15,
        "kick": 6e-15,
        "word_line_delay": 0.29e-9,
        "trip_delay": tuple(0.6e-9 * (tap + 1) for tap in range(8)),
        "post_delay": (0.3e-9,) * 8,
        "offset_mean": 3.5e-3,
        "offset_sigma": 8e-3,
        "noise_sigma_estimate": 0.7e-3,
    }
    parameters = {vdd: read_model.Parameters(**figures) for vdd in read_model.SUPPLIES}
    words = tuple(range(30)) + (0xAAAA, 0x5555)
    return read_model.Corner(name=name, process="tt", temperature=27.0, words=words, parameters=parameters)


CONFIG = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[spec]]
name = "read_corners"
figure = "read.errors"
max = 0

[[spec]]
name = "read_mismatch"
figure = "read.errors"
max = 0
corners = ["ss_hot"]
samples = 2

[[spec]]
name = "access"
figure = "read.access_ns"
max = 12
corners = ["ss_hot"]

[[spec]]
name = "access_stretch"
figure = "read.access_ns"
max = 8
corners = ["ss_hot"]
stretch = true

[[spec]]
name = "differential"
figure = "read.min_mv"
min = 120
corners = ["ss_hot"]
samples = 2

[[spec]]
name = "power"
figure = "power.avg_uw"
max = 10
corners = ["tt"]
"""

VALUES = [
    ("read_corners", "tt", "0.0"),
    ("read_corners", "ss_hot", "1.0"),
    ("read_mismatch", "ss_hot sample 1", "0.0"),
    ("read_mismatch", "ss_hot sample 2", "2.0"),
    ("access", "ss_hot", "6.4485"),
    ("access_stretch", "ss_hot", "6.4485"),
    ("differential", "ss_hot sample 1", "130.0"),
    ("differential", "ss_hot sample 2", "125.0"),
    ("power", "tt", "7.3123"),
]

LINES = [
    Line("Words misread", "read.errors", "words", 0),
    Line("Words misread, worst sample", "read.errors", "words", 0, True),
    Line("Access time", "read.access_ns", "ns", 2),
    Line("Bitline distance, worst sample", "read.min_mv", "mV", 1, True),
    Line("Power", "power.avg_uw", "uW", 2),
]

EXTRACTED = "* The cells of bench read\n* rom_core, extracted by Magic\n.subckt rom_core bl0 wl0 vdd vss\n.ends\n"
SCHEMATIC = "* The cells of bench power\n* rom_core\n.subckt rom_core bl0 wl0 vdd vss\n.ends\n"

NS = 1e-9
VDD = 1.8
WORD = 0xAAAA


def values_csv(rows):
    return "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,schematic\n" for row, where, value in rows)


def make_run(folder, rows=VALUES, printed=None):
    """A run folder as signoff leaves it: values.csv, and a point folder with its netlist and logs."""
    folder.mkdir(parents=True)
    (folder / ".signoff").touch()
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text(values_csv(rows))
    points = {("read", "tt"): EXTRACTED, ("read", "ss_hot"): EXTRACTED, ("read", "ss_hot_sample_1"): EXTRACTED,
              ("read", "ss_hot_sample_2"): EXTRACTED, ("power", "tt"): SCHEMATIC}
    for (bench, point), netlist in points.items():
        place = folder / "spec" / bench / point
        place.mkdir(parents=True)
        (place / "cells.spice").write_text(netlist)
        (place / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in (printed or {}).get(point, {}).items()))
    return folder


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "sevrow.toml"
    path.write_text(CONFIG)
    return load_config(path)


@pytest.fixture(autouse=True)
def no_git(monkeypatch):
    monkeypatch.setattr(datasheet, "commit_of_inputs", lambda paths, when, label: "abc1234")


def sources_of(tmp_path, config, **options):
    run = Run(make_run(tmp_path / "run", **options), [config])
    return Sources([run], [config])


def table_lines(text):
    return text.splitlines()[2:]


# access time is judged at ss_hot alone, so the logs give it elsewhere
ACCESS = {"tt": {"access_ns": 3.7416}, "ss_hot_sample_1": {"access_ns": 6.9}, "ss_hot_sample_2": {"access_ns": 7.08}}


def test_results_table(tmp_path, config):
    sources = sources_of(tmp_path, config, printed=ACCESS)
    document = Document(sources)
    lines = LINES[:3] + [Line("Access time, worst sample", "read.access_ns", "ns", 2, True)] + LINES[3:]
    rows = table_lines(document.table(lines, ["tt", "ss_hot"]))
    assert rows == [
        "| Words misread | words | at most 0 | 0 | 1 | read bench, extracted core, R1 |",
        "| Words misread, worst sample | words | at most 0 at ss_hot |  | 2 | read bench, extracted core, R1 |",
        "| Access time | ns | at most 12 at ss_hot; stretch at most 8 at ss_hot | 3.74 | 6.45 | read bench, extracted core, R1 |",
        "| Access time, worst sample | ns | at most 12 at ss_hot; stretch at most 8 at ss_hot |  | 7.08 | read bench, extracted core, R1 |",
        "| Bitline distance, worst sample | mV | at least 120 at ss_hot |  | 125.0 | read bench, extracted core, R1 |",
        "| Power | uW | at most 10 at tt | 7.31 |  | power bench, schematic core, R1 |",
    ]
    assert document.problems == []


@pytest.mark.parametrize("order", [(130.0, 125.0), (125.0, 130.0)])
def test_worst_sample_of_a_lower_bound_is_the_least(tmp_path, config, order):
    rows = [row for row in VALUES if row[0] != "differential"]
    rows += [("differential", f"ss_hot sample {n}", str(value)) for n, value in enumerate(order, start=1)]
    document = Document(sources_of(tmp_path, config, rows=rows))
    assert table_lines(document.table([LINES[3]], ["tt", "ss_hot"]))[0].split(" | ")[4] == "125.0"


@pytest.mark.parametrize("order", [(0.0, 2.0), (2.0, 0.0)])
def test_worst_sample_of_an_upper_bound_is_the_greatest(tmp_path, config, order):
    rows = [row for row in VALUES if row[0] != "read_mismatch"]
    rows += [("read_mismatch", f"ss_hot sample {n}", str(value)) for n, value in enumerate(order, start=1)]
    document = Document(sources_of(tmp_path, config, rows=rows))
    assert table_lines(document.table([LINES[1]], ["tt", "ss_hot"]))[0].split(" | ")[4] == "2"


def test_worst_of_rows_bound_both_ways_is_a_range():
    rows = [datasheet.Row("low", "read.first_tap", minimum=1), datasheet.Row("high", "read.first_tap", maximum=6)]
    assert datasheet.worst([3, 1, 2], rows) == (1, 3)


def test_missing_figure_is_reported(tmp_path, config):
    rows = [row for row in VALUES if row[:2] != ("read_corners", "tt")]
    document = Document(sources_of(tmp_path, config, rows=rows))
    row = table_lines(document.table([LINES[0]], ["tt", "ss_hot"]))[0]
    assert "| missing |" in row
    assert len(document.problems) == 1 and document.problems[0].endswith("read/tt: no errors in run.log, post.log, command.log")

    (tmp_path / "run" / "spec" / "read" / "tt" / "post.log").unlink()
    (tmp_path / "run" / "spec" / "read" / "tt" / "cells.spice").unlink()
    (tmp_path / "run" / "spec" / "read" / "tt").rmdir()
    document = Document(Sources([Run(tmp_path / "run", [config])], [config]))
    document.table([LINES[0]], ["tt", "ss_hot"])
    assert document.problems == ["no run holds read.errors at tt"]


def test_missing_sample_is_reported(tmp_path, config):
    rows = [row for row in VALUES if row[:2] != ("differential", "ss_hot sample 2")]
    document = Document(sources_of(tmp_path, config, rows=rows))
    document.table([LINES[3]], ["tt", "ss_hot"])
    assert len(document.problems) == 1 and "ss_hot_sample_2: no min_mv" in document.problems[0]


def test_pending_row_without_a_value_is_open(tmp_path, config):
    rows = [row for row in VALUES if row[0] != "power"]
    folder = make_run(tmp_path / "run", rows=rows)
    item = {"name": "power", "status": "error", "text": "no value", "pending": "the bench is not built yet"}
    (folder / "report.json").write_text(json.dumps({"name": "sevrow", "verdict": "OPEN", "inputs": {},
                                                    "checks": {"spec": {"items": [item]}}}))
    document = Document(Sources([Run(folder, [config])], [config]))
    assert table_lines(document.table([LINES[4]], ["tt", "ss_hot"]))[0] == "| Power | uW | at most 10 at tt | open |  | power bench |"
    assert document.problems == []


def test_line_of_an_unknown_bench_is_reported(tmp_path, config):
    document = Document(sources_of(tmp_path, config))
    document.table([Line("Standby", "standby.idd_ua", "uA", 3)], ["tt", "ss_hot"])
    assert document.problems == ["no row or run of the standby bench"]


def test_missing_netlist_is_reported(tmp_path, config):
    sources = sources_of(tmp_path, config)
    (tmp_path / "run" / "spec" / "power" / "tt" / "cells.spice").unlink()
    document = Document(sources)
    document.table([LINES[4]], ["tt", "ss_hot"])
    assert len(document.problems) == 1 and "cells.spice" in document.problems[0]


def test_missing_values_file_fails(tmp_path, config):
    with pytest.raises(DatasheetError, match="no such file"):
        read_values(tmp_path / "values.csv", [config])


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value\nread_corners,tt,0\n", "header"),
    ("row,where,value,unit,netlist\n", "no values"),
    (values_csv([("read_corners", "tt", "zero")]), "not a number"),
    (values_csv([("read_corners", "tt", "nan")]), "not finite"),
    (values_csv([("read_corners", "ff_cold", "0")]), "unknown point"),
    (values_csv([("read_corners", "tt sample x", "0")]), "unknown point"),
    (values_csv([("no_such_row", "tt", "0")]), "no configuration"),
    (values_csv([("read_corners", "tt", "0"), ("read_corners", "tt", "1")]), "given twice"),
    ("row,where,value,unit,netlist\nread_corners,tt,0,words\n", "4 fields"),
])
def test_garbled_values_file_fails(tmp_path, config, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        read_values(path, [config])


def test_folder_without_signoff_mark_fails(tmp_path, config):
    folder = make_run(tmp_path / "run")
    (folder / ".signoff").unlink()
    with pytest.raises(DatasheetError, match="not a folder that signoff wrote"):
        Run(folder, [config])


def test_printed_figure(tmp_path):
    (tmp_path / "run.log").write_text("tsae                =  1.022114e-07\nswing_mv_tap0 = 147.517\n")
    assert datasheet.printed(tmp_path, "swing_mv_tap0") == 147.517


@pytest.mark.parametrize("text, message", [
    ("other = 1\n", "no swing_mv_tap0"),
    ("swing_mv_tap0 = 1\nswing_mv_tap0 = 2\n", "printed as"),
    ("swing_mv_tap0 = none\n", "not a number"),
    ("swing_mv_tap0 = nan\n", "not finite"),
])
def test_printed_figure_missing_or_garbled_fails(tmp_path, text, message):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.printed(tmp_path, "swing_mv_tap0")


def test_energy_parts_must_add_up(tmp_path, config):
    parts = {name: 1.0 for name, _ in datasheet.ENERGY}
    rows = VALUES + [("power", "tt", "7.0")]
    rows.remove(("power", "tt", "7.3123"))
    total = float(len(datasheet.ENERGY))
    rows = [(bench, where, str(total) if bench == "power" else value) for bench, where, value in rows]
    sources = sources_of(tmp_path, config, rows=rows, printed={"tt": {**parts, "energy_pj": total}})
    lines = datasheet.energy(sources)
    assert f"| Total | {total:.2f} |" in lines[2]
    assert "| VREF source, into the sampled references | 1.00 |" in lines[2]

    (tmp_path / "run" / "spec" / "power" / "tt" / "post.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in {**parts, "energy_pj": 14.0}.items()))
    with pytest.raises(DatasheetError, match="add up"):
        datasheet.energy(sources)


def test_changed_input_names_no_commit(tmp_path, config, monkeypatch):
    monkeypatch.undo()
    run = Run(make_run(tmp_path / "run"), [config])
    run.report = {"inputs": {"Makefile": "0" * 64}}
    with pytest.raises(DatasheetError, match="Makefile has changed since the run"):
        run.commit


# read waveforms

def trace(columns, address=30, end=130 * NS):
    """A wrdata file with READY at 20 ns and two reads of one address at 30 and 80 ns, SAE at 33 ns."""
    points = {name: [(0.0, 0.0), (end, 0.0)] for name in columns}
    points["vdd"] = [(0.0, VDD), (end, VDD)]
    points["rst_n"] = [(0.0, 0.0), (10 * NS, 0.0), (10.1 * NS, VDD), (end, VDD)]
    points["ready"] = [(0.0, 0.0), (20 * NS, 0.0), (20.1 * NS, VDD), (end, VDD)]
    points["clk"] = [(0.0, 0.0), (30 * NS, 0.0), (30.1 * NS, VDD), (55 * NS, VDD), (55.1 * NS, 0.0), (80 * NS, 0.0),
                     (80.1 * NS, VDD), (105 * NS, VDD), (105.1 * NS, 0.0), (end, 0.0)]
    for bit in range(5):
        points[f"a{bit}"] = [(0.0, VDD * (address >> bit & 1)), (end, VDD * (address >> bit & 1))]
    points["sae"] = [(0.0, 0.0), (33 * NS, 0.0), (33.1 * NS, VDD), (36 * NS, VDD), (36.1 * NS, 0.0), (end, 0.0)]
    for bit in range(16):
        low = 1.2 if not WORD >> bit & 1 else VDD
        points[f"bl{bit}"] = [(0.0, VDD), (31 * NS, VDD), (33 * NS, low), (40 * NS, VDD), (end, VDD)]
        points[f"ref{bit}"] = [(0.0, 1.55), (end, 1.55)]
    time = np.unique([t for name in columns for t, _ in points[name]])
    lines = [" ".join(["time", *columns])]
    values = [np.interp(time, *zip(*points[name])) for name in columns]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(time, *values)]
    return "\n".join(lines) + "\n"


READ_TRACE = ["vdd", "clk", "rst_n", "ready", "fault", "sae", "a4", "a3", "a2", "a1", "a0",
              *(f"bl{bit}" for bit in range(16)), *(f"ref{bit}" for bit in range(16))]


def test_check_read_finds_word_30_and_its_sense_enable(tmp_path):
    path = tmp_path / "read.data"
    path.write_text(trace(READ_TRACE))
    read, enable, disable = datasheet.check_read(datasheet.measure.load(path))
    assert read.address == 30
    assert read.rise == pytest.approx(30.05 * NS, abs=0.01 * NS)
    assert enable == pytest.approx(33.05 * NS, abs=0.01 * NS)
    assert disable == pytest.approx(36.05 * NS, abs=0.01 * NS)


def test_read_plot_from_a_data_file(tmp_path, config):
    sources = sources_of(tmp_path, config)
    for point in ("tt", "ss_hot"):
        (tmp_path / "run" / "spec" / "read" / point / "read.data").write_text(trace(READ_TRACE))
    text = datasheet.read_waveforms(sources, ["tt", "ss_hot"], tmp_path)
    assert "(R1)" in text[0]
    assert 0 < (tmp_path / datasheet.PLOTS["read"]).stat().st_size < 100_000


def test_read_plot_without_data_file_fails(tmp_path, config):
    sources = sources_of(tmp_path, config)
    with pytest.raises(DatasheetError, match="read.data"):
        datasheet.read_waveforms(sources, ["tt"], tmp_path)


def test_read_plot_without_the_check_word_fails(tmp_path, config):
    sources = sources_of(tmp_path, config)
    (tmp_path / "run" / "spec" / "read" / "tt" / "read.data").write_text(trace(READ_TRACE, address=28))
    with pytest.raises(datasheet.measure.MeasureError, match="no read of word 30"):
        datasheet.read_waveforms(sources, ["tt"], tmp_path)


def test_read_plot_without_a_column_fails(tmp_path, config):
    sources = sources_of(tmp_path, config)
    columns = [name for name in READ_TRACE if name != "ref7"]
    (tmp_path / "run" / "spec" / "read" / "tt" / "read.data").write_text(trace(columns))
    with pytest.raises(datasheet.measure.MeasureError, match="ref7"):
        datasheet.read_waveforms(sources, ["tt"], tmp_path)


# model

class Corner:
    def __init__(self, name, supplies):
        self.name = name
        self.supplies = supplies


def stub_model(probability=lambda tap: 10.0 ** -tap):
    """Stands in for sevrow.model with answers that the tables can be checked against."""
    def load(path):
        fields = json.loads(Path(path).read_text())
        return Corner(fields["corner"], tuple(float(entry["vdd"]) for entry in fields["supplies"]))

    return types.SimpleNamespace(
        load=load,
        error_probability=lambda corner, vdd, tap: probability(tap),
        calibrated_taps=lambda corner, vdd, draws, seed: np.array([2, 2, 3, 2] * (draws // 4)),
    )


def model_folder(tmp_path, corners=("tt",)):
    for name in corners:
        place = tmp_path / "model" / name
        (place / "spec" / "model" / name).mkdir(parents=True)
        (place / ".signoff").touch()
        read_model.save(model_fixture(name), place / "spec" / "model" / name / "model.json")
    return tmp_path / "model"


def test_model_tables(tmp_path):
    model = Model(model_folder(tmp_path, ("ss_hot", "tt")), ["tt", "ss_hot"], stub_model())
    assert list(model.corners) == ["tt", "ss_hot"]
    probabilities, spreads = datasheet.model_section(model, tmp_path / "model.png")
    rows = table_lines(probabilities)
    assert rows[0] == "| tt | 1.62 | 1.0e+00 | 1.0e-01 | 1.0e-02 | 1.0e-03 | 1.0e-04 | 1.0e-05 | 1.0e-06 | 1.0e-07 |"
    assert len(rows) == 6
    assert table_lines(spreads)[0] == "| tt | 1.62 | tap 2: 75.0%, tap 3: 25.0% |"
    assert 0 < (tmp_path / "model.png").stat().st_size < 100_000


def test_model_tiny_probability_is_not_printed_as_zero(tmp_path):
    model = Model(model_folder(tmp_path), ["tt"], stub_model(lambda tap: 0.0))
    probabilities, _ = datasheet.model_section(model, tmp_path / "model.png")
    assert "below 1e-99" in probabilities and " 0.0e+00 " not in probabilities


def test_model_probability_out_of_range_fails(tmp_path):
    model = Model(model_folder(tmp_path), ["tt"], stub_model(lambda tap: 1.5))
    with pytest.raises(DatasheetError, match="error probability"):
        datasheet.model_section(model, tmp_path / "model.png")


def test_model_without_model_json_fails(tmp_path):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    with pytest.raises(DatasheetError, match="no model.json"):
        Model(tmp_path / "model", ["tt"], stub_model())


def test_model_without_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such folder"):
        Model(tmp_path / "model", ["tt"], stub_model())


def test_model_garbled_file_fails(tmp_path):
    folder = model_folder(tmp_path)
    next(folder.rglob("model.json")).write_text("{")
    with pytest.raises(DatasheetError, match="model.json"):
        Model(folder, ["tt"], stub_model())


def test_model_of_one_corner_twice_fails(tmp_path):
    folder = model_folder(tmp_path)
    copy = folder / "tt" / "spec" / "model" / "again"
    copy.mkdir()
    read_model.save(model_fixture("tt"), copy / "model.json")
    with pytest.raises(DatasheetError, match="second model of tt"):
        Model(folder, ["tt"], stub_model())


def test_model_fixture_loads_in_the_model(tmp_path):
    model = Model(model_folder(tmp_path), ["tt"])
    corner, _ = model.corners["tt"]
    assert tuple(corner.supplies) == pytest.approx((1.62, 1.8, 1.98))
    values = model.probabilities(corner, 1.8)
    assert all(0 <= value <= 1 and not math.isnan(value) for value in values)


# whole document

def test_write_without_model_writes_nothing(tmp_path, config):
    out = tmp_path / "doc"
    problems = datasheet.write(sources_of(tmp_path, config), tmp_path / "model", out, module=stub_model())
    assert any("model: no such folder" in problem for problem in problems)
    assert list(out.iterdir()) == []


def test_draft_lists_what_is_missing(tmp_path, config):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    out = tmp_path / "doc"
    problems = datasheet.write(sources_of(tmp_path, config), tmp_path / "model", out, draft=True, module=stub_model())
    text = (out / "datasheet.md").read_text()
    assert "holds no model.json" in "".join(problems)
    assert text.startswith("# Sevrow datasheet\n\nThis file is generated by `make datasheet`")
    assert "## Missing inputs" in text and "holds no model.json; make model writes it" in text
    assert "| R1 | `signoff sim`, power at tt and read at " in text


def test_command_fails_without_model(tmp_path, config, capsys):
    config_path = tmp_path / "sevrow.toml"
    folder = make_run(tmp_path / "run")
    status = datasheet.main(["--runs", str(folder), "--config", str(config_path), "--model", str(tmp_path / "model"),
                             "--out", str(tmp_path / "doc")])
    assert status == 1
    error = capsys.readouterr().err
    assert "model: no such folder" in error and "wrote nothing" in error


def test_open_cases_lists_rows_without_a_colon(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("sevrow:spec:t_post    best 480 ps\ncrossing_ff_cold_slope  0.932 mV/ps against 0.6\n\n")
    lines = datasheet.open_cases(pending)
    table = "\n".join(lines)
    assert "crossing_ff_cold_slope" in table and "0.932 mV/ps against 0.6" in table
    assert "t_post" not in table


@pytest.mark.parametrize("text", ["crossing_ff_cold_slope\n", ""])
def test_open_cases_garbled_or_missing_fails(tmp_path, text):
    pending = tmp_path / "pending"
    if text:
        pending.write_text(text)
        with pytest.raises(datasheet.DatasheetError, match="key and a reason"):
            datasheet.open_cases(pending)
    else:
        with pytest.raises(datasheet.DatasheetError, match="no such file"):
            datasheet.open_cases(pending)


def test_timing_maximum_covers_the_mismatch_samples(tmp_path, config):
    sources = sources_of(tmp_path, config, printed=ACCESS)
    rows = table_lines(datasheet.timing_table(sources, Document(sources)))
    access = next(row for row in rows if row.startswith("| Access time"))
    assert "| 7.08 | ns |" in access and "at ss_hot sample 2" in access


def test_timing_maximum_in_either_order(tmp_path, config):
    printed = {**ACCESS, "ss_hot_sample_1": {"access_ns": 7.08}, "ss_hot_sample_2": {"access_ns": 6.9}}
    sources = sources_of(tmp_path, config, printed=printed)
    rows = table_lines(datasheet.timing_table(sources, Document(sources)))
    access = next(row for row in rows if row.startswith("| Access time"))
    assert "| 7.08 | ns |" in access and "at ss_hot sample 1" in access


def test_timing_gives_the_address_window_as_not_characterised(tmp_path, config):
    sources = sources_of(tmp_path, config, printed=ACCESS)
    rows = table_lines(datasheet.timing_table(sources, Document(sources)))
    setup = next(row for row in rows if row.startswith("| A[4:0] set-up"))
    hold = next(row for row in rows if row.startswith("| A[4:0] hold"))
    assert "not characterised" in setup and "can misread" in setup
    assert "not characterised" in hold


def controller_folder(tmp_path, text):
    folder = tmp_path / "controller"
    point = folder / "spec" / "controller" / "tt"
    point.mkdir(parents=True)
    (folder / ".signoff").touch()
    (point / "command.log").write_text(text)
    return folder


def test_controller_energy_beside_the_total(tmp_path):
    run = datasheet.controller_run(controller_folder(tmp_path, "controller_pj = 0.63979\nenergy_pj = 4.2178\n"))
    run.tag = "R3"
    line = datasheet.controller_energy(run)[0]
    assert "draws 0.64 pJ per read" in line and "(`make controller`, R3)" in line and "drew 4.22 pJ" in line


@pytest.mark.parametrize("text, message", [
    ("energy_pj = 4.2178\n", "no controller_pj"),
    ("controller_pj = low\nenergy_pj = 4.2178\n", "not a number"),
])
def test_controller_energy_missing_or_garbled_fails(tmp_path, text, message):
    run = datasheet.controller_run(controller_folder(tmp_path, text))
    with pytest.raises(DatasheetError, match=message):
        datasheet.controller_energy(run)


def test_controller_run_must_exist(tmp_path):
    with pytest.raises(DatasheetError, match="make controller writes it"):
        datasheet.controller_run(tmp_path / "absent")
