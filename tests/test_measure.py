from pathlib import Path

import numpy as np
import pytest

from sevrow.encode import main as encode_main
from sevrow.encode import read_words
from sevrow.measure import (
    MODES_COLUMNS, READ_COLUMNS, MeasureError, bus_at, crossings, fixed_figures, load, main, modes_figures, read_figures,
    value_at,
)

TABLE = Path(__file__).resolve().parents[1] / "tables" / "cos32.hex"
CASES = Path(__file__).resolve().parent / "cases"
WORDS = read_words(TABLE)

NS = 1e-9
VDD = 1.8
REF = 1.55
PERIOD = 50 * NS
EDGE = 0.1 * NS
CAL_RISES = 7


class Bench:
    """Piecewise-linear read bench waveforms written as ngspice wrdata."""

    def __init__(self, columns=READ_COLUMNS):
        self.columns = columns
        self.points = {name: [(0.0, 0.0)] for name in columns}
        levels = [("vdd", VDD), *[(f"bl{b}", VDD) for b in range(16)], *[(f"ref{b}", REF) for b in range(16)],
                  *[(f"out{side}{b}", VDD) for b in range(16) for side in "pn"]]
        for name, level in levels:
            if name in self.points:
                self.points[name].append((5 * NS, level))

    def step(self, name, t, value):
        self.ramp(name, t, value, EDGE)

    def ramp(self, name, t, value, duration):
        self.points[name] += [(t, self.points[name][-1][1]), (t + duration, value)]

    def bus(self, prefix, width, t, value):
        for b in range(width):
            self.step(f"{prefix}{b}", t, VDD * (value >> b & 1))

    def write(self, path, end, drop=()):
        names = [name for name in self.columns if name not in drop]
        time = np.unique([t for name in names for t, _ in self.points[name]] + [end])
        time = time[time <= end]
        columns = [np.interp(time, *zip(*self.points[name])) for name in names]
        lines = [" " + "".join(f"{name:<16}" for name in ["time", *names])]
        for row in zip(time, *columns):
            lines.append(" " + "  ".join(f"{value:.8e}" for value in row))
        path.write_text("\n".join(lines) + "\n")
        return path


def bench(path, reads=33, access=None, low=None, droop=None, corrupt=None, glitch=False, fault=False, ready=True,
          cal_rises=CAL_RISES, decide=None):
    """Calibration, reads of words 0 to 31, a power-down pulse with the clock stopped, a read of word 5.

    access, low and droop map a read index to the access time (ns), the '0' distance at SAE (V)
    and the least '1' distance while SAE is high (V). corrupt maps a read index to a bit mask. decide maps a
    read index to the time (ns after the rise) at which every latch decides, or None for a latch that never does.
    """
    access, low, droop, corrupt, decide = access or {}, low or {}, droop or {}, corrupt or {}, decide or {}
    b = Bench()
    b.step("rst_n", 10 * NS, VDD)

    rises = [20 * NS + k * PERIOD for k in range(cal_rises + 32)]
    rises = (rises + [rises[-1] + 200 * NS])[:cal_rises + reads]
    for t in rises:
        b.step("clk", t, VDD)
        b.step("clk", t + PERIOD / 2, 0)

    # controller outputs switch 2 ns after the last calibration rise
    done = rises[cal_rises - 1] + 2 * NS
    b.step("fault" if fault else "ready", done, VDD if ready else 0)
    b.bus("tap", 3, done, 3)

    data = 0
    for i, rise in enumerate(rises[cal_rises:]):
        if i == 32:
            start = rises[-2] + 30 * NS
            b.step("pd", start, VDD)
            if glitch:
                b.step("dout3", start + 50 * NS, VDD * (1 - (data >> 3 & 1)))
                b.step("dout3", start + 52 * NS, VDD * (data >> 3 & 1))
            b.step("pd", start + 100 * NS, 0)

        address = i if i < 32 else 5
        word = WORDS[address]
        b.bus("a", 5, rise - PERIOD / 2, address)
        b.step("sae", rise + 3 * NS, VDD)
        b.step("sae", rise + 5 * NS, 0)
        for bit in range(16):
            if decide.get(i, 4.8) is not None:
                side = "n" if word >> bit & 1 else "p"
                b.step(f"out{side}{bit}", rise + decide.get(i, 4.8) * NS, 0)
                b.step(f"out{side}{bit}", rise + 5 * NS, VDD)
            line = f"bl{bit}"
            if not word >> bit & 1:
                b.ramp(line, rise + 1 * NS, REF - low.get(i, 0.2), 2 * NS)
                b.ramp(line, rise + 6 * NS, VDD, 1 * NS)
            elif i in droop and bit == (word & -word).bit_length() - 1:
                b.ramp(line, rise + 3.5 * NS, REF + droop[i], 0.5 * NS)
                b.ramp(line, rise + 4.2 * NS, VDD, 0.5 * NS)
        data = word ^ corrupt.get(i, 0)
        b.bus("dout", 16, rise + access.get(i, 2.0) * NS, data)

    return b.write(path / "read.txt", rises[-1] + 40 * NS)


def figures(path):
    return read_figures(load(path), WORDS)


def test_crossings_direction_and_time():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, np.array([0.0, 1.0, 0.0]), 0.25) == [(0.25, 1), (1.75, -1)]
    assert crossings(time, np.array([1.0, 0.0, 1.0]), np.array([0.5, 0.5, 0.5])) == [(0.5, -1), (1.5, 1)]
    assert value_at(time, np.array([0.0, 2.0, 4.0]), 1.25) == 2.5


def test_clean_bench(tmp_path):
    result = figures(bench(tmp_path))
    assert result["cal_cycles"] == CAL_RISES
    assert result["first_tap"] == 2
    assert result["errors"] == 0
    assert result["reads"] == 33
    assert result["access_ns"] == pytest.approx(2.0, abs=1e-6)
    assert result["min_mv"] == pytest.approx(200, abs=1e-6)
    assert result["swing_mv"] == pytest.approx(200, abs=1e-6)
    assert result["decide_mv"] == pytest.approx(200, abs=1e-6)
    assert result["pd_changes"] == 0


def test_bus_order(tmp_path):
    record = load(bench(tmp_path))
    t = 20 * NS + (CAL_RISES + 6) * PERIOD - 0.1 * NS
    assert bus_at(record, ["a4", "a3", "a2", "a1", "a0"], t) == 6
    assert bus_at(record, ["tap2", "tap1", "tap0"], t) == 3


@pytest.mark.parametrize("order", [(3, 20), (20, 3)])
def test_worst_is_picked(tmp_path, order):
    first, second = order
    result = figures(bench(
        tmp_path,
        access={first: 6.0, second: 4.0},
        low={first: 0.12, second: 0.15, 30: 0.3},
        droop={first + 1: 0.06, second + 1: 0.09},
    ))
    assert result["access_ns"] == pytest.approx(6.0, abs=1e-6)
    assert result["min_mv"] == pytest.approx(120, abs=1e-6)
    assert result["swing_mv"] == pytest.approx(300, abs=1e-6)
    assert result["decide_mv"] == pytest.approx(60, abs=1e-6)


@pytest.mark.parametrize("when, expected", [(3.4, 200), (3.7, 155), (None, 60)])
def test_decision_ends_the_window(tmp_path, when, expected):
    # the '1' droops from 250 to 60 mV between 3.5 and 4.0 ns, and a latch that decides at 3.75 ns sees 155 mV
    result = figures(bench(tmp_path, droop={20: 0.06}, decide={20: when}))
    assert result["decide_mv"] == pytest.approx(expected, abs=1e-6)


def test_wrong_data_and_power_down(tmp_path):
    # read 12 settles 0.5 ns after its sample point
    result = figures(bench(tmp_path, corrupt={9: 0x0100}, access={12: 49.5}, glitch=True))
    assert result["errors"] == 2
    assert result["pd_changes"] == 2


@pytest.mark.parametrize("case, message", [
    ({"reads": 20}, "20 reads"),
    ({"fault": True}, "FAULT"),
    ({"ready": False}, "READY never rises"),
])
def test_bench_failures(tmp_path, case, message):
    with pytest.raises(MeasureError, match=message):
        figures(bench(tmp_path, **case))


def garble(path, edit):
    lines = path.read_text().splitlines()
    lines[40] = edit(lines[40])
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda line: line.replace("e", "x", 3), "not a number"),
    (lambda line: line.rsplit(None, 1)[0], "fields"),
])
def test_garbled_row(tmp_path, edit, message):
    with pytest.raises(MeasureError, match=message):
        load(garble(bench(tmp_path), edit))


def test_missing_column(tmp_path):
    b = Bench()
    path = b.write(tmp_path / "read.txt", 100 * NS, drop=["ref7"])
    with pytest.raises(MeasureError, match="ref7"):
        figures(path)


def test_command_line(tmp_path, capsys):
    assert main(["read", str(bench(tmp_path)), "--words", str(TABLE)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in out] == [
        "cal_cycles", "first_tap", "errors", "reads", "access_ns", "min_mv", "swing_mv", "decide_mv", "pd_changes",
    ]
    assert "errors = 0" in out

    assert main(["read", str(tmp_path / "absent.txt"), "--words", str(TABLE)]) != 0
    assert "no such file" in capsys.readouterr().err


def test_command_line_judges_the_netlist_table(tmp_path, capsys):
    record = bench(tmp_path)
    # 33 reads, of which the two check words read right against either table
    for table, errors in [(TABLE, 0), (CASES / "walking.hex", 31)]:
        netlist = tmp_path / "rom_core.spice"
        assert encode_main([str(table), "--out", str(netlist)]) == 0
        capsys.readouterr()
        assert main(["read", str(record), "--rom", str(netlist)]) == 0
        assert f"errors = {errors}" in capsys.readouterr().out.splitlines()

    assert main(["read", str(record), "--rom", str(tmp_path / "absent.spice")]) != 0
    assert "no such file" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        main(["read", str(record), "--rom", str(netlist), "--words", str(TABLE)])


def fixed(path):
    return fixed_figures(load(path), WORDS)


def test_fixed_tap_clean(tmp_path):
    result = fixed(bench(tmp_path, reads=32, cal_rises=0))
    assert result == pytest.approx({"errors": 0, "reads": 32, "access_ns": 2.0, "min_mv": 200.0}, abs=1e-6)


@pytest.mark.parametrize("order", [(4, 17), (17, 4)])
def test_fixed_tap_worst(tmp_path, order):
    first, second = order
    result = fixed(bench(tmp_path, reads=32, cal_rises=0, access={first: 7.0, second: 3.0},
                         low={first: 0.09, second: 0.14}, corrupt={second: 0x8000}))
    assert result["errors"] == 1
    assert result["access_ns"] == pytest.approx(7.0, abs=1e-6)
    assert result["min_mv"] == pytest.approx(90, abs=1e-6)


def test_fixed_tap_needs_every_word(tmp_path):
    with pytest.raises(MeasureError, match="need every one"):
        fixed(bench(tmp_path, reads=20, cal_rises=0))


def test_fixed_tap_command_line(tmp_path, capsys):
    path = Bench().write(tmp_path / "fixed.txt", 100 * NS, drop=["sae"])
    assert main(["fixed", str(path), "--words", str(TABLE)]) != 0
    assert "sae" in capsys.readouterr().err
    assert main(["fixed", str(bench(tmp_path, reads=32, cal_rises=0)), "--words", str(TABLE)]) == 0
    assert capsys.readouterr().out.splitlines() == ["errors = 0", "reads = 32", "access_ns = 2.0000", "min_mv = 200.0000"]


# mode bench: reset with PD high, PD over three rises inside calibration, then reads with a PD pulse
MODE_RISES = 24
READY_RISE = 12
MODE_WORDS = {12: 30, 13: 31, 14: 0, 15: 5, 16: 17, 17: 12, 22: 21, 23: 9}


def mode_rise(k):
    return 20 * NS + k * PERIOD


def modes_bench(path, corrupt=None, glitch=(), fault=False, drop=()):
    """Rises 0 and 1 fall in the first PD stretch, 4 to 6 in the one inside calibration, 18 to 21 in the last.

    The last PD stretch ends t_wake (20 ns) before rise 22. corrupt maps a rise to a DOUT bit mask and
    glitch lists times at which DOUT bit 3 flips.
    """
    corrupt = corrupt or {}
    b = Bench(MODES_COLUMNS)
    b.points["pd"].append((5 * NS, VDD))
    b.step("rst_n", 10 * NS, VDD)
    b.step("pd", mode_rise(1) + 30 * NS, 0)
    b.step("pd", mode_rise(3) + 30 * NS, VDD)
    b.step("pd", mode_rise(6) + 30 * NS, 0)
    b.step("pd", mode_rise(17) + 30 * NS, VDD)
    b.step("pd", mode_rise(22) - 20 * NS, 0)
    for k in range(MODE_RISES):
        b.step("clk", mode_rise(k), VDD)
        b.step("clk", mode_rise(k) + PERIOD / 2, 0)

    flag = "fault" if fault else "ready"
    b.step(flag, mode_rise(READY_RISE - 1) + PERIOD / 2 + 1 * NS, VDD)

    # calibration reads of the check words come first, and their data is not judged
    reads = {8: 30, 9: 31, 10: 30, 11: 31, **MODE_WORDS}
    events = [(mode_rise(k) + 3 * NS, WORDS[address] ^ corrupt.get(k, 0)) for k, address in reads.items()]
    for k, address in MODE_WORDS.items():
        b.bus("a", 5, mode_rise(k) - PERIOD / 2 + 1 * NS, address)
    for t in glitch:
        events += [(t, None), (t + 1 * NS, None)]
    data = 0
    for t, word in sorted(events, key=lambda event: event[0]):
        data = data ^ 0x0008 if word is None else word
        b.bus("dout", 16, t, data)
    return b.write(path / "modes.txt", mode_rise(MODE_RISES - 1) + 40 * NS, drop=drop)


def test_modes_clean(tmp_path):
    result = modes_figures(load(modes_bench(tmp_path)), WORDS)
    # rises 2, 3, 7 to 11 are the active calibration cycles; a count of every rise would give 12
    assert result == {"errors": 0, "reads": 8, "fault": 0, "ready": 1, "pd_changes": 0, "cal_cycles": 7}


def test_modes_misread_after_ready_only(tmp_path):
    result = modes_figures(load(modes_bench(tmp_path, corrupt={8: 0x0001, 13: 0x8000, 22: 0x0010})), WORDS)
    assert result["errors"] == 2


def test_modes_power_down_changes(tmp_path):
    # a glitch inside PD and one between PD falling and the wake-up read count, two edges each
    inside = [mode_rise(19) + 5 * NS, mode_rise(22) - 10 * NS]
    record = load(modes_bench(tmp_path, glitch=inside))
    assert modes_figures(record, WORDS)["pd_changes"] == 4

    # just before PD rises and just after the wake-up read, DOUT may move
    outside = [mode_rise(17) + 20 * NS, mode_rise(22) + 10 * NS]
    record = load(modes_bench(tmp_path, glitch=outside))
    assert modes_figures(record, WORDS)["pd_changes"] == 0


def test_modes_fault(tmp_path):
    result = modes_figures(load(modes_bench(tmp_path, fault=True)), WORDS)
    # without READY every read after reset release counts as misread, calibration included
    assert result["fault"] == 1
    assert result["ready"] == 0
    assert result["errors"] == result["reads"] == 15
    assert result["cal_cycles"] == 15


@pytest.mark.parametrize("drop", ["pd", "dout15", "a0"])
def test_modes_missing_column(tmp_path, drop):
    with pytest.raises(MeasureError, match=drop):
        modes_figures(load(modes_bench(tmp_path, drop=[drop])), WORDS)


def test_modes_command_line(tmp_path, capsys):
    path = modes_bench(tmp_path)
    assert main(["modes", str(path), "--words", str(TABLE)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["errors = 0", "reads = 8", "fault = 0", "ready = 1", "pd_changes = 0", "cal_cycles = 7"]

    garble(path, lambda line: line.replace("e", "x", 3))
    assert main(["modes", str(path), "--words", str(TABLE)]) != 0
    assert "not a number" in capsys.readouterr().err
    assert main(["modes", str(tmp_path / "absent.txt"), "--words", str(TABLE)]) != 0
    assert "no such file" in capsys.readouterr().err
