"""Read-path model: tap law with the word line's kick, differential against VREF, read-error probability and
calibrated tap, from the block runs of the model bench."""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.stats import norm

WIDTH = 16
TAPS = 8
SUPPLIES = (1.62, 1.80, 1.98)
VREF_DROP = 0.25

# calibration reads the check words twice each and keeps one tap above the first that passes
CHECK_READS = (30, 31, 30, 31)
FAULT = -1

# offset integral: the Gaussian weight underflows beyond 40 sigma
OFFSET_SPAN = 40.0
NODES, WEIGHTS = np.polynomial.legendre.leggauss(16)


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block-run figures at one supply, in SI units; times are taken from WLEN's 50% rise."""

    cell_current: float          # array cell at vgs = vds = vdd
    cell_sigma: float            # relative sigma of the cell current
    bitline_capacitance: float   # cell current over the '0' bitline's slope
    kick: float                  # charge the rising word line pushes into a '0' bitline
    word_line_delay: float       # WLEN to the word line's 50% rise
    trip_delay: tuple            # WLEN to the replica crossing VREF, per tap
    post_delay: tuple            # replica crossing VREF to SAE's 50% rise, per tap
    offset_mean: float           # latch trip point in bitline minus VREF
    offset_sigma: float
    noise_sigma_estimate: float  # input-referred, from .noise


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    words: tuple
    parameters: dict

    @property
    def supplies(self):
        return tuple(sorted(self.parameters))


FIELDS = {
    "cell_current": "positive",
    "cell_sigma": "sigma",
    "bitline_capacitance": "positive",
    "kick": "number",
    "word_line_delay": "number",
    "trip_delay": "taps",
    "post_delay": "taps",
    "offset_mean": "number",
    "offset_sigma": "sigma",
    "noise_sigma_estimate": "sigma",
}


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {value!r} is not a finite number")
    return float(value)


def check_field(kind, value, where):
    if kind == "taps":
        if not isinstance(value, list) or len(value) != TAPS:
            raise ModelError(f"{where}: needs a list of {TAPS} numbers")
        return tuple(number(item, f"{where}[{tap}]") for tap, item in enumerate(value))
    value = number(value, where)
    if kind == "positive" and value <= 0:
        raise ModelError(f"{where}: {value!r} must be positive")
    if kind == "sigma" and value < 0:
        raise ModelError(f"{where}: {value!r} must not be negative")
    return value


def parse_parameters(entry, where):
    if not isinstance(entry, dict):
        raise ModelError(f"{where}: not an object")
    missing = [name for name in FIELDS if name not in entry]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    return Parameters(**{name: check_field(kind, entry[name], f"{where}.{name}") for name, kind in FIELDS.items()})


def parse_words(words, where):
    if not isinstance(words, list) or len(words) != 2 * WIDTH:
        raise ModelError(f"{where}: needs a list of {2 * WIDTH} hex words")
    result = []
    for address, text in enumerate(words):
        try:
            word = int(text, 16)
        except (TypeError, ValueError):
            raise ModelError(f"{where}[{address}]: {text!r} is not a hex word") from None
        if not 0 <= word < 1 << WIDTH:
            raise ModelError(f"{where}[{address}]: {text!r} is not a {WIDTH}-bit word")
        result.append(word)
    return tuple(result)


def load(path):
    """The parameters of one corner from the model bench's model.json."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: cannot read: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a JSON object")
    missing = [name for name in ("corner", "process", "temperature", "words", "supplies") if name not in data]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    for name in ("corner", "process"):
        if not isinstance(data[name], str) or not data[name]:
            raise ModelError(f"{path}: {name} is not a name")

    entries = data["supplies"]
    if not isinstance(entries, list):
        raise ModelError(f"{path}: supplies is not a list")
    parameters = {}
    for index, entry in enumerate(entries):
        where = f"{path}: supplies[{index}]"
        vdd = number(entry.get("vdd") if isinstance(entry, dict) else None, f"{where}.vdd")
        if vdd in parameters:
            raise ModelError(f"{where}: supply {vdd:g} V given twice")
        parameters[vdd] = parse_parameters(entry, where)
    if tuple(sorted(parameters)) != SUPPLIES:
        raise ModelError(f"{path}: supplies {sorted(parameters)} V, needs {list(SUPPLIES)} V")

    return Corner(
        name=data["corner"],
        process=data["process"],
        temperature=number(data["temperature"], f"{path}: temperature"),
        words=parse_words(data["words"], f"{path}: words"),
        parameters=parameters,
    )


def save(corner, path):
    supplies = [{"vdd": vdd, **asdict(corner.parameters[vdd])} for vdd in corner.supplies]
    data = {
        "corner": corner.name,
        "process": corner.process,
        "temperature": corner.temperature,
        "words": [f"{word:04X}" for word in corner.words],
        "supplies": supplies,
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def parameters(corner, vdd):
    for supply, values in corner.parameters.items():
        if abs(supply - vdd) < 1e-6:
            return values
    raise ModelError(f"corner {corner.name} has no parameters at {vdd:g} V")


def check_tap(tap):
    if isinstance(tap, bool) or not isinstance(tap, (int, np.integer)) or not 0 <= tap < TAPS:
        raise ModelError(f"tap {tap!r} is not one of 0 to {TAPS - 1}")
    return int(tap)


def cell_time(corner, vdd, tap):
    """Time from the word line's 50% rise to SAE's 50% rise."""
    p = parameters(corner, vdd)
    tap = check_tap(tap)
    return p.trip_delay[tap] + p.post_delay[tap] - p.word_line_delay


def swing(corner, vdd, tap):
    """'0' bitline swing at SAE: the cell discharges C_BL for the sensing time, less the kick's charge, and the
    bitline stops at ground.

    The slope is the bitline's between 0.25 and 0.75 V of swing. Beyond about 1 V the cell leaves saturation
    and the bitline slows, so the law overstates the swing of the highest taps there.
    """
    p = parameters(corner, vdd)
    return min((p.cell_current * cell_time(corner, vdd, tap) - p.kick) / p.bitline_capacitance, vdd)


def differential(corner, vdd, tap):
    """VREF less the '0' bitline at SAE."""
    return swing(corner, vdd, tap) - VREF_DROP


def swing_sigma(corner, vdd, tap):
    """Spread of the swing from the cell current alone; the kick's charge does not scale with it."""
    p = parameters(corner, vdd)
    return p.cell_sigma * p.cell_current * cell_time(corner, vdd, tap) / p.bitline_capacitance


def exceed(margin, sigma):
    """P(X > margin) for X ~ N(0, sigma), elementwise."""
    margin = np.asarray(margin, dtype=float)
    if sigma > 0:
        return norm.sf(margin / sigma)
    return (margin < 0).astype(float)


def column_failure(zeros, ones, margin, spread, noise, offset_mean, offset_sigma):
    """Probability that a latch misreads at least one of its column's bits, its offset drawn once.

    A '0' is misread when cell spread and noise exceed the differential plus the offset, a '1' when the
    offset exceeds VREF_DROP plus the noise.
    """
    def failure(offset):
        survive = np.zeros_like(offset)
        with np.errstate(divide="ignore"):
            if zeros:
                survive += zeros * np.log1p(-exceed(margin + offset, spread))
            if ones:
                survive += ones * np.log1p(-exceed(VREF_DROP - offset, noise))
        return -np.expm1(survive)

    if offset_sigma == 0:
        return float(failure(np.array([offset_mean]))[0])

    # Gauss-Legendre over offsets in sigmas, in pieces of one sigma and finer ones across the two steps where a
    # '0' or a '1' turns to an even chance of failing; a step is as wide as the spread or the noise over the offset sigma
    breaks = set(np.arange(-OFFSET_SPAN, OFFSET_SPAN + 1))
    for edge, width in (((-margin - offset_mean) / offset_sigma, spread / offset_sigma),
                        ((VREF_DROP - offset_mean) / offset_sigma, noise / offset_sigma)):
        breaks.update(edge + width * np.array([-8, -4, -2, -1, -0.5, 0, 0.5, 1, 2, 4, 8]))
    breaks = np.array(sorted(b for b in breaks if -OFFSET_SPAN <= b <= OFFSET_SPAN))
    low, high = breaks[:-1, None], breaks[1:, None]
    z = (low + high) / 2 + (high - low) / 2 * NODES
    value = np.sum((high - low) / 2 * WEIGHTS * norm.pdf(z) * failure(offset_mean + offset_sigma * z))
    return float(min(max(value, 0.0), 1.0))


def error_probability(corner, vdd, tap):
    """Probability that a read of the whole table misreads at least one bit."""
    p = parameters(corner, vdd)
    margin = differential(corner, vdd, tap)
    spread = math.hypot(swing_sigma(corner, vdd, tap), p.noise_sigma_estimate)
    survive = 0.0
    for bit in range(WIDTH):
        ones = sum(word >> bit & 1 for word in corner.words)
        zeros = len(corner.words) - ones
        fail = column_failure(zeros, ones, margin, spread, p.noise_sigma_estimate, p.offset_mean, p.offset_sigma)
        if fail >= 1.0:
            return 1.0
        survive += math.log1p(-fail)
    return -math.expm1(survive)


def calibrated_taps(corner, vdd, draws, seed):
    """Calibrated tap of each of draws seeded draws of latch offsets and check-row cell currents, FAULT where
    no tap passes or only the last one does."""
    p = parameters(corner, vdd)
    if isinstance(draws, bool) or not isinstance(draws, (int, np.integer)) or draws < 1:
        raise ModelError(f"draws {draws!r} is not a positive count")
    rng = np.random.default_rng(seed)
    offsets = rng.normal(p.offset_mean, p.offset_sigma, (draws, 1, 1, WIDTH))
    cells = rng.normal(0.0, p.cell_sigma, (draws, 1, 1, WIDTH))
    noise = rng.normal(0.0, p.noise_sigma_estimate, (draws, TAPS, len(CHECK_READS), WIDTH))

    taps = range(TAPS)
    swings = np.array([swing(corner, vdd, tap) for tap in taps])[None, :, None, None]
    reach = np.array([p.cell_current * cell_time(corner, vdd, tap) / p.bitline_capacitance for tap in taps])
    swings = swings + cells * reach[None, :, None, None]

    bits = np.array([[corner.words[address] >> bit & 1 for bit in range(WIDTH)] for address in CHECK_READS])
    ones = bits.astype(bool)[None, None, :, :]
    # bitline less VREF at SAE: a '1' stays at the supply
    inputs = np.where(ones, VREF_DROP, VREF_DROP - swings)
    reads_one = inputs + noise > offsets
    passed = np.all(reads_one == ones, axis=(2, 3))

    first = np.argmax(passed, axis=1)
    result = first + 1
    result[~passed.any(axis=1) | (first == TAPS - 1)] = FAULT
    return result


# report

DRAWS = 10000
SEED = 1
FLOOR = 1e-60


def find_model(folder):
    found = sorted(Path(folder).rglob("model.json"))
    if len(found) != 1:
        raise ModelError(f"{folder}: expected one model.json, found {len(found)}")
    return found[0]


def describe(corner):
    lines = [f"corner {corner.name} ({corner.process}, {corner.temperature:g} C)"]
    lines.append("  supply  I_cell  sigma  C_BL   q      q/C_BL  offset mean, sigma  noise sigma (estimate)")
    for vdd in corner.supplies:
        p = parameters(corner, vdd)
        lines.append(
            f"  {vdd:4.2f} V  {p.cell_current * 1e6:5.2f} uA  {p.cell_sigma * 100:4.2f}%  "
            f"{p.bitline_capacitance * 1e15:5.2f} fF  {p.kick * 1e15:4.2f} fC  "
            f"{p.kick / p.bitline_capacitance * 1e3:5.1f} mV  "
            f"{p.offset_mean * 1e3:5.2f}, {p.offset_sigma * 1e3:5.2f} mV  {p.noise_sigma_estimate * 1e3:5.2f} mV")
    lines.append("  differential at SAE (mV), taps 0 to 7")
    for vdd in corner.supplies:
        values = " ".join(f"{differential(corner, vdd, tap) * 1e3:7.1f}" for tap in range(TAPS))
        lines.append(f"  {vdd:4.2f} V {values}")
    lines.append("  probability that a read of the table misreads a bit, taps 0 to 7")
    for vdd in corner.supplies:
        values = " ".join(f"{error_probability(corner, vdd, tap):8.1e}" for tap in range(TAPS))
        lines.append(f"  {vdd:4.2f} V {values}")
    lines.append(f"  calibrated tap over {DRAWS} draws (seed {SEED})")
    for vdd in corner.supplies:
        taps = calibrated_taps(corner, vdd, DRAWS, SEED)
        counts = [(tap, int(np.sum(taps == tap))) for tap in [*range(1, TAPS), FAULT]]
        shares = ", ".join(f"{'fault' if tap == FAULT else f'tap {tap}'} {count / DRAWS:.2%}"
                           for tap, count in counts if count)
        lines.append(f"  {vdd:4.2f} V {shares}")
    return "\n".join(lines)


def plot(corners, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(corners), figsize=(3.2 * len(corners), 2.8), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for vdd in corner.supplies:
            values = [max(error_probability(corner, vdd, tap), FLOOR) for tap in range(TAPS)]
            axis.semilogy(range(TAPS), values, marker="o", markersize=3, label=f"{vdd:.2f} V")
        axis.set_title(corner.name, fontsize=9)
        axis.set_xlabel("tap", fontsize=8)
        axis.set_ylim(FLOOR / 10, 2)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="major", linewidth=0.3)
    axes[0][0].set_ylabel(f"table read error probability\n(below {FLOOR:g} drawn at {FLOOR:g})", fontsize=8)
    axes[0][-1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sevrow.model", description="read-path model")
    commands = parser.add_subparsers(dest="command", required=True)
    report = commands.add_parser("report", help="error probability and calibrated tap of model bench runs")
    report.add_argument("folders", nargs="+", help="run folders of the model bench, one corner each")
    report.add_argument("--plot", help="PNG of error probability against tap and supply")
    args = parser.parse_args(argv)

    try:
        corners = [load(find_model(folder)) for folder in args.folders]
        for corner in corners:
            print(describe(corner))
        if args.plot:
            plot(corners, args.plot)
    except ModelError as error:
        print(f"sevrow.model: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
