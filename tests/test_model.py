import json
import math

import numpy as np
import pytest

from sevrow import model
from sevrow.model import FAULT, Corner, ModelError, Parameters

NS = 1e-9
ONES = 0xFFFF
# words 30 and 31 are the check words 0xAAAA and 0x5555, so every column holds one '0' among them
TABLE = (ONES,) * 30 + (0xAAAA, 0x5555)


def parameters(**changes):
    # 10 uA into 20 fF is 0.5 mV/ps; tap k trips (1 + 0.5 k) ns after WLEN, so the cell runs 1.1 ns at tap 0
    values = dict(
        cell_current=10e-6,
        cell_sigma=0.0,
        bitline_capacitance=20e-15,
        kick=2e-15,
        word_line_delay=0.2 * NS,
        trip_delay=tuple((1.0 + 0.5 * tap) * NS for tap in range(model.TAPS)),
        post_delay=(0.3 * NS,) * model.TAPS,
        offset_mean=0.0,
        offset_sigma=0.0,
        noise_sigma_estimate=0.0,
    )
    values.update(changes)
    return Parameters(**values)


def corner(words=TABLE, **changes):
    return Corner("tt", "tt", 27.0, tuple(words), {vdd: parameters(**changes) for vdd in model.SUPPLIES})


def gaussian_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def test_tap_law_with_the_kick():
    c = corner()
    # (10 uA x 1.1 ns - 2 fC) / 20 fF
    assert model.swing(c, 1.8, 0) == pytest.approx(0.45)
    assert model.swing(c, 1.8, 1) == pytest.approx(0.70)
    assert model.differential(c, 1.8, 0) == pytest.approx(0.20)
    assert model.swing(corner(kick=4e-15), 1.8, 0) == pytest.approx(0.35)
    assert model.swing(corner(word_line_delay=0.4 * NS), 1.8, 0) == pytest.approx(0.35)


def test_swing_stops_at_ground():
    assert model.swing(corner(), 1.62, 7) == pytest.approx(1.62)
    assert model.differential(corner(), 1.98, 7) == pytest.approx(1.73)


def test_swing_sigma_scales_the_cell_part_only():
    # 2% of 10 uA x 1.1 ns / 20 fF
    assert model.swing_sigma(corner(cell_sigma=0.02), 1.8, 0) == pytest.approx(0.011)


def test_unknown_supply_or_tap_fails():
    with pytest.raises(ModelError, match="1.7 V"):
        model.swing(corner(), 1.7, 0)
    for tap in (-1, 8, 1.0):
        with pytest.raises(ModelError, match="tap"):
            model.swing(corner(), 1.8, tap)


def one_zero(bit=0, extra=None):
    words = [ONES] * 32
    words[0] = ONES & ~(1 << bit)
    if extra is not None:
        words[1] = ONES & ~(1 << extra)
    return words


@pytest.mark.parametrize("mean", [0.005, -0.005])
def test_error_probability_of_one_zero(mean):
    # differential 200 mV at tap 0 less 170 mV of kick: 30 mV, spread by 10 mV of offset, 3 mV noise, 4 mV of cell
    c = corner(one_zero(), kick=5.4e-15, offset_mean=mean, offset_sigma=0.010, noise_sigma_estimate=0.003,
               cell_sigma=0.004 / 0.55)
    assert model.differential(c, 1.8, 0) == pytest.approx(0.030)
    expected = gaussian_tail((0.030 + mean) / math.sqrt(0.010 ** 2 + 0.003 ** 2 + 0.004 ** 2))
    assert model.error_probability(c, 1.8, 0) == pytest.approx(expected, rel=1e-4)


def test_zeros_of_one_column_share_the_latch_offset():
    # no noise and no cell spread: two '0's on one latch fail together, on two latches apart
    kw = dict(kick=5.4e-15, offset_sigma=0.010)
    single = gaussian_tail(3.0)
    assert model.error_probability(corner(one_zero(0, 0), **kw), 1.8, 0) == pytest.approx(single, rel=1e-4)
    assert model.error_probability(corner(one_zero(0, 5), **kw), 1.8, 0) == pytest.approx(
        1 - (1 - single) ** 2, rel=1e-4)


def test_ones_fail_on_a_large_offset():
    # every latch trips 250 mV above vref on average, so each reads a '1' wrongly half the time
    c = corner([ONES] * 32, offset_mean=0.25, offset_sigma=0.010)
    assert model.error_probability(c, 1.8, 0) == pytest.approx(1 - 0.5 ** 16, rel=1e-6)


def test_error_probability_falls_with_the_tap():
    c = corner(kick=5.4e-15, offset_sigma=0.1, noise_sigma_estimate=0.002)
    values = [model.error_probability(c, 1.8, tap) for tap in range(3)]
    assert values[0] > values[1] > values[2]


def check_row(tap):
    """Trip delays that put the first passing tap at tap: differential -100 mV below it and +200 mV from it."""
    # at tap k the cell runs (trip_k + 0.1) ns, and the swing is 0.5 mV/ps x that less 0.1 V of kick
    trips = [((0.25 - 0.1 + 0.1) / 0.5e9 - 0.1 * NS) if k < tap else ((0.25 + 0.2 + 0.1) / 0.5e9 - 0.1 * NS)
             for k in range(model.TAPS)]
    return dict(trip_delay=tuple(trips), kick=2e-15)


@pytest.mark.parametrize("first, expected", [(0, 1), (1, 2), (5, 6), (6, 7), (7, FAULT), (8, FAULT)])
def test_calibrated_tap_without_spread(first, expected):
    c = corner(**check_row(first))
    if first < model.TAPS:
        assert model.differential(c, 1.8, first) == pytest.approx(0.2)
    assert np.all(model.calibrated_taps(c, 1.8, 50, seed=3) == expected)


def test_calibrated_tap_spread_from_the_offsets():
    # tap 1 leaves a differential of 3 offset sigmas, so it passes when all 16 latches do: 0.99865 ** 16
    values = check_row(1)
    trips = list(values["trip_delay"])
    trips[1] = (0.25 + 0.03 + 0.1) / 0.5e9 - 0.1 * NS
    c = corner(trip_delay=tuple(trips), kick=2e-15, offset_sigma=0.010)
    assert model.differential(c, 1.8, 1) == pytest.approx(0.03)
    draws = 20000
    taps = model.calibrated_taps(c, 1.8, draws, seed=7)
    share = np.mean(taps == 2)
    expected = (1 - gaussian_tail(3.0)) ** 16
    assert share == pytest.approx(expected, abs=4 * math.sqrt(expected * (1 - expected) / draws))
    assert set(np.unique(taps)) == {2, 3}
    assert np.array_equal(taps, model.calibrated_taps(c, 1.8, draws, seed=7))


@pytest.mark.parametrize("mean, expected", [(-0.05, 3), (0.05, 2)])
def test_calibrated_tap_follows_the_offset_sign(mean, expected):
    # tap 1 leaves 30 mV: a latch tripping 50 mV below vref reads the '0's there as '1's, one 50 mV above does not
    trips = list(check_row(1)["trip_delay"])
    trips[1] = (0.25 + 0.03 + 0.1) / 0.5e9 - 0.1 * NS
    c = corner(trip_delay=tuple(trips), kick=2e-15, offset_mean=mean)
    assert np.all(model.calibrated_taps(c, 1.8, 20, seed=1) == expected)


def test_calibrated_tap_reads_the_check_words_from_the_table():
    # without a '0' in words 30 and 31 every tap passes, however short
    c = corner([ONES] * 32, **check_row(2))
    assert np.all(model.calibrated_taps(c, 1.8, 10, seed=1) == 1)
    words = list(TABLE)
    words[31] = ONES
    assert np.all(model.calibrated_taps(corner(words, **check_row(2)), 1.8, 10, seed=1) == 3)


def test_calibrated_tap_needs_a_count():
    with pytest.raises(ModelError, match="draws"):
        model.calibrated_taps(corner(), 1.8, 0, seed=1)


def test_save_and_load(tmp_path):
    path = tmp_path / "model.json"
    c = corner(offset_mean=0.003, noise_sigma_estimate=0.0007)
    model.save(c, path)
    loaded = model.load(path)
    assert loaded == c
    assert loaded.supplies == (1.62, 1.80, 1.98)
    assert loaded.name == "tt"


def edit(tmp_path, change):
    path = tmp_path / "model.json"
    model.save(corner(), path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda d: d["supplies"][1].pop("kick"), "missing kick"),
    (lambda d: d.pop("words"), "missing words"),
    (lambda d: d["supplies"][0].update(cell_current="15u"), "not a finite number"),
    (lambda d: d["supplies"][0].update(bitline_capacitance=0.0), "must be positive"),
    (lambda d: d["supplies"][2].update(offset_sigma=-1e-3), "must not be negative"),
    (lambda d: d["supplies"][0].update(trip_delay=[1e-9] * 7), "list of 8"),
    (lambda d: d["supplies"][0]["post_delay"].__setitem__(3, None), "not a finite number"),
    (lambda d: d["supplies"].pop(), "needs"),
    (lambda d: d["supplies"][2].update(vdd=1.8), "given twice"),
    (lambda d: d["words"].__setitem__(4, "12G4"), "not a hex word"),
    (lambda d: d["words"].__setitem__(4, "1FFFF"), "16-bit"),
    (lambda d: d.update(corner=""), "not a name"),
])
def test_missing_or_garbled_parameters_fail(tmp_path, change, message):
    with pytest.raises(ModelError, match=message):
        model.load(edit(tmp_path, change))


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model.load(tmp_path / "model.json")
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ModelError, match="cannot read"):
        model.load(path)
    path.write_text("[1, 2]")
    with pytest.raises(ModelError, match="not a JSON object"):
        model.load(path)


def test_non_finite_value_fails(tmp_path):
    path = edit(tmp_path, lambda d: None)
    path.write_text(path.read_text().replace('"kick": 2e-15', '"kick": NaN', 1))
    with pytest.raises(ModelError, match="not a finite number"):
        model.load(path)


def test_report_finds_one_model_per_folder(tmp_path, capsys):
    for name in ("a", "b"):
        (tmp_path / name / "spec" / "model" / "tt").mkdir(parents=True)
        model.save(corner(kick=5.4e-15, offset_sigma=0.008), tmp_path / name / "spec" / "model" / "tt" / "model.json")
    plot = tmp_path / "plot.png"
    assert model.main(["report", str(tmp_path / "a"), str(tmp_path / "b"), "--plot", str(plot)]) == 0
    assert plot.stat().st_size > 0
    assert "calibrated tap" in capsys.readouterr().out
    (tmp_path / "c").mkdir()
    assert model.main(["report", str(tmp_path / "c")]) == 2
    assert "found 0" in capsys.readouterr().err
