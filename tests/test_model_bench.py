import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sevrow import measure, model
from sevrow.decks import DeckError
from sevrow.measure import MeasureError, Record

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NS = 1e-9
PS = 1e-12
VDD = 1.8
VREF = 1.55
TIME = np.arange(0, 300 * NS, 5 * PS)


def pwl(*points):
    times, values = zip(*points)
    return np.interp(TIME, times, values)


def pulses(starts, width, low=0.0, high=VDD, edge=0.1 * NS):
    """Pulses whose edges cross half way at each start and start + width."""
    points = [(0.0, low)]
    for start in starts:
        points += [(start - edge / 2, low), (start + edge / 2, high), (start + width - edge / 2, high),
                   (start + width + edge / 2, low)]
    return pwl(*points)


def supply():
    return pwl((0.0, 0.0), (2 * NS, VDD), (TIME[-1], VDD))


# bitline run: the word line 50% 0.3 ns after wlen, then 0.45 mV/ps from a line that leaves the supply 0.4 ns later

CELL = 15e-6
SLOPE = 0.45e9
KICK_DELAY = 0.4 * NS
WORD_LINE = 0.3 * NS


def falling_bitline(start, slope=SLOPE, kick_delay=KICK_DELAY):
    rise = start + WORD_LINE
    t = TIME - rise - kick_delay
    line = np.where(TIME > rise, VDD - slope * t, VDD)
    line = np.where(TIME > start + 9 * NS, VDD, line)
    return np.clip(line, 0.0, VDD + 0.3)


def bitline_record(starts=(20 * NS, 40 * NS), cell=CELL, slopes=None):
    columns = {"vdd": supply(), "wlen": pulses(starts, 9 * NS), "icell": np.full(TIME.shape, cell),
               "wl15": pulses([s + WORD_LINE for s in starts], 9 * NS)}
    slopes = slopes or {}
    for b in range(4):
        line = np.full(TIME.shape, VDD)
        for index, start in enumerate(starts):
            if b % 2 == index % 2:
                part = falling_bitline(start, slopes.get(b, SLOPE))
                inside = (TIME > start) & (TIME < start + 15 * NS)
                line = np.where(inside, part, line)
        columns[f"bl{b}"] = line
    return Record(TIME, columns)


def test_bitline_parameters_known_answer():
    result = measure.bitline_parameters(bitline_record(), [[0, 2], [1, 3]], "wl15")
    assert result["cell_current"] == pytest.approx(CELL, abs=0)
    assert result["bitline_capacitance"] == pytest.approx(CELL / SLOPE, rel=1e-3, abs=0)
    assert result["kick"] == pytest.approx(CELL * KICK_DELAY, rel=1e-3, abs=0)
    assert result["word_line_delay"] == pytest.approx(WORD_LINE, abs=2 * PS)


def test_bitline_capacitance_is_the_mean_slope():
    result = measure.bitline_parameters(bitline_record(slopes={0: 0.3e9}), [[0, 2], [1, 3]], "wl15")
    slope = (0.3e9 + 3 * SLOPE) / 4
    assert result["bitline_capacitance"] == pytest.approx(CELL / slope, rel=1e-3, abs=0)


@pytest.mark.parametrize("zeros, message", [
    ([[0, 2], [1, 3], [0]], "rises 2 times"),
    ([[0, 1], [1, 3]], "bl1: no fall"),
    ([[0, 5], [1, 3]], "missing columns: bl5"),
])
def test_bitline_parameters_fail(zeros, message):
    with pytest.raises(MeasureError, match=message):
        measure.bitline_parameters(bitline_record(), zeros, "wl15")


def test_bitline_parameters_need_a_cell_current():
    with pytest.raises(MeasureError, match="not positive"):
        measure.bitline_parameters(bitline_record(cell=-1e-9), [[0, 2], [1, 3]], "wl15")


# replica run: eight windows of 30 ns, the replica crossing vref at trip and sae rising post after it

STARTS = [40 * NS + 30 * NS * k for k in range(model.TAPS)]
TRIPS = [(0.6 + 0.7 * k) * NS for k in range(model.TAPS)]
POSTS = [(0.3 - 0.05 * k) * NS for k in range(model.TAPS)]


def replica_record(skip=None):
    rbl = np.full(TIME.shape, VDD)
    points = [(0.0, 0.0)]
    for k, start in enumerate(STARTS):
        falling = (TIME > start) & (TIME < start + 15 * NS)
        ramp = VDD - (VDD - VREF) * (TIME - start) / TRIPS[k]
        rbl = np.where(falling, np.maximum(ramp, 0.8), rbl)
        if k != skip:
            enable = start + TRIPS[k] + POSTS[k]
            points += [(enable - 0.05 * NS, 0.0), (enable + 0.05 * NS, VDD), (start + 15 * NS, VDD),
                       (start + 15.1 * NS, 0.0)]
    columns = {"vdd": supply(), "vref": np.full(TIME.shape, VREF), "wlen": pulses(STARTS, 15 * NS), "rbl": rbl,
               "sae": pwl(*points, (TIME[-1], 0.0))}
    return Record(TIME, columns)


def test_replica_delays_known_answer():
    trips, posts = measure.replica_delays(replica_record(), model.TAPS)
    assert trips == pytest.approx(TRIPS, abs=1 * PS)
    assert posts == pytest.approx(POSTS, abs=1 * PS)
    assert posts[-1] < 0


def test_replica_window_without_sae_fails():
    with pytest.raises(MeasureError, match="sae: no rise"):
        measure.replica_delays(replica_record(skip=3), model.TAPS)


# latch offsets: reads every 12 ns, inputs stepping by 4 mV, each latch reading '1' above its trip point

TRIP_POINTS = [0.003, -0.007, 0.0121]
LEVELS = [-0.040 + 0.004 * k for k in range(20)]
READS = [30 * NS + 12 * NS * k for k in range(len(LEVELS))]


def latch_record(trips=TRIP_POINTS, flip=None):
    columns = {"vdd": supply(), "vref": np.full(TIME.shape, VREF), "sae": pulses([t + 5.5 * NS for t in READS], 3 * NS)}
    for b, trip in enumerate(trips):
        bitline = [(0.0, VDD)]
        decision = [(0.0, 0.0)]
        for k, (start, level) in enumerate(zip(READS, LEVELS)):
            bitline += [(start + 0.5 * NS, VDD), (start + 1.5 * NS, VREF + level), (start + 9.5 * NS, VREF + level),
                        (start + 9.8 * NS, VDD)]
            one = (level > trip) != (k == flip and b == 1)
            decision += [(start + 6 * NS, decision[-1][1]), (start + 6.1 * NS, VDD if one else 0.0)]
        columns[f"bl{b}"] = pwl(*bitline, (TIME[-1], VDD))
        columns[f"dout{b}"] = pwl(*decision, (TIME[-1], decision[-1][1]))
    return Record(TIME, columns)


def test_latch_offsets_halfway_between_decisions():
    offsets = measure.latch_offsets(latch_record(), len(TRIP_POINTS))
    for offset, trip in zip(offsets, TRIP_POINTS):
        below = max(level for level in LEVELS if level < trip)
        assert offset == pytest.approx(below + 0.002, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    (dict(flip=15), "latch 1: decisions 0+1+01+"),
    (dict(trips=[0.003, 0.1, 0.0]), "latch 1: decisions 0+ "),
    (dict(trips=[0.003, -0.1, 0.0]), "latch 1: decisions 1+ "),
])
def test_latch_offsets_need_one_step(case, message):
    with pytest.raises(MeasureError, match=message):
        measure.latch_offsets(latch_record(**case), 3)


def test_spread_is_the_sample_sigma():
    assert measure.spread([1.0, 2.0, 3.0, 4.0], "x") == pytest.approx((2.5, math.sqrt(5 / 3)))
    with pytest.raises(MeasureError, match="two or more"):
        measure.spread([1.0], "x")
    with pytest.raises(MeasureError, match="two or more"):
        measure.spread([1.0, float("nan")], "x")


# whole-circuit read: words 30 and 0, each '0' bitline d below vref at sae

WORDS = [0xFFFF] * 32
WORDS[0] = 0x7FFF
WORDS[30] = 0xAAAA
RISES = [100 * NS, 150 * NS]
ADDRESSES = [30, 0]


def read_record(depths, data=None):
    data = data or {}
    columns = {"vdd": supply(), "vref": np.full(TIME.shape, VREF), "rst_n": pwl((0, 0), (90 * NS, 0), (90.1 * NS, VDD),
                                                                                  (TIME[-1], VDD)),
               "clk": pulses(RISES, 25 * NS), "sae": pulses([r + 3 * NS for r in RISES], 2 * NS)}
    for bit in range(5):
        points = [(0.0, 0.0)]
        for rise, address in zip(RISES, ADDRESSES):
            level = VDD * (address >> bit & 1)
            points += [(rise - 20 * NS, points[-1][1]), (rise - 19.9 * NS, level)]
        columns[f"a{bit}"] = pwl(*points, (TIME[-1], points[-1][1]))
    for bit in range(16):
        line = [(0.0, VDD)]
        out = [(0.0, 0.0)]
        for index, (rise, address) in enumerate(zip(RISES, ADDRESSES)):
            word = data.get(index, WORDS[address])
            if not WORDS[address] >> bit & 1:
                low = VREF - depths[(address, bit)]
                line += [(rise + 1 * NS, VDD), (rise + 2.5 * NS, low), (rise + 4 * NS, low), (rise + 6 * NS, VDD)]
            out += [(rise + 4 * NS, out[-1][1]), (rise + 4.1 * NS, VDD * (word >> bit & 1))]
        columns[f"bl{bit}"] = pwl(*line, (TIME[-1], VDD))
        columns[f"dout{bit}"] = pwl(*out, (TIME[-1], out[-1][1]))
    return Record(TIME, columns)


def depths():
    result = {(30, bit): 0.400 + 0.001 * bit for bit in range(0, 16, 2)}
    result[(0, 15)] = 0.450
    return result


def test_zero_differentials_at_sae():
    errors, values = measure.zero_differentials(read_record(depths()), WORDS)
    assert errors == 0
    assert [(address, bit) for address, bit, _ in values] == [*((30, b) for b in range(0, 16, 2)), (0, 15)]
    for address, bit, volts in values:
        assert volts == pytest.approx(depths()[(address, bit)], abs=1e-6)


def test_zero_differentials_count_misread_words():
    errors, _ = measure.zero_differentials(read_record(depths(), data={1: 0xFFFF}), WORDS)
    assert errors == 1


def test_zero_differentials_need_every_column():
    record = read_record(depths())
    del record.columns["vref"]
    with pytest.raises(MeasureError, match="vref"):
        measure.zero_differentials(record, WORDS)


# the bench's own steps

HEADER = """* tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include /pdk/models.spice
.option seed=1 
.temp 27
.param vdd=1.8
"""


def test_header_variant_sets_supply_and_mismatch():
    text = bench.header_variant(HEADER, 1.62, mismatch=True)
    lines = text.splitlines()
    assert ".param vdd=1.62" in lines and ".param vdd=1.8" not in lines
    assert ".param MC_MM_SWITCH=1" in lines
    assert f".option seed={bench.MISMATCH_SEED}" in lines
    assert ".param mismatch_factor=1" in lines
    nominal = bench.header_variant(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 1.98, mismatch=False)
    assert ".param MC_MM_SWITCH=0" in nominal.splitlines()
    assert ".param vdd=1.98" in nominal.splitlines()


@pytest.mark.parametrize("text, message", [
    (HEADER.replace(".param MC_MM_SWITCH=0\n", ""), "0 mismatch lines"),
    (HEADER + ".param vdd=1.62\n", "2 supply lines"),
    (HEADER.replace(".option seed=1 \n", ""), "0 seed lines"),
])
def test_header_variant_needs_one_line_each(text, message):
    with pytest.raises(DeckError, match=message):
        bench.header_variant(text, 1.8, mismatch=True)


def test_relative_sigma_of_the_cells():
    values = {f"cell_current_{k}": 15e-6 * (1 + (0.01 if k % 2 else -0.01)) for k in range(bench.CELLS)}
    sigma = math.sqrt(bench.CELLS / (bench.CELLS - 1)) * 0.01
    assert bench.relative_sigma(values) == pytest.approx(sigma)
    del values["cell_current_17"]
    with pytest.raises(MeasureError, match="cell_current_17"):
        bench.relative_sigma(values)


def flat_corner(differential):
    # the cell runs 1 ns after the word line into 20 fF at 10 uA, so the swing is 0.5 V less the kick's share
    kick = (0.5 - model.VREF_DROP - differential) * 20e-15
    p = model.Parameters(10e-6, 0.0, 20e-15, kick, 0.0, (1 * NS,) * 8, (0.0,) * 8, 0.0, 0.0, 0.0)
    return model.Corner("tt", "tt", 27.0, (0xFFFF,) * 32, {vdd: p for vdd in model.SUPPLIES})


@pytest.mark.parametrize("order", [(0.40, 0.45), (0.45, 0.40)])
def test_agreement_mean_and_worst(order):
    differentials = [(30, 0, order[0]), (0, 15, order[1])]
    measured, predicted, error, worst = bench.agreement(flat_corner(0.39), 1.8, differentials)
    assert measured == pytest.approx(0.425)
    assert predicted == pytest.approx(0.39)
    assert error == pytest.approx(0.035 / 0.425 * 100)
    assert worst == pytest.approx(0.06 / 0.45 * 100)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        bench.main()
    assert exit_info.value.code != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
