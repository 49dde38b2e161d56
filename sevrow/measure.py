import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sevrow.encode import TableError, netlist_words, read_words

WIDTH = 16
ADDRESS_BITS = 5
TAP_BITS = 3

DOUT = [f"dout{b}" for b in range(WIDTH)]
BITLINES = [f"bl{b}" for b in range(WIDTH)]
REFERENCES = [f"ref{b}" for b in range(WIDTH)]
# strongarm outputs of each sense latch: both sit at vdd until the latch decides
DECISIONS = [(f"outp{b}", f"outn{b}") for b in range(WIDTH)]
ADDRESS = [f"a{b}" for b in reversed(range(ADDRESS_BITS))]
TAP = [f"tap{b}" for b in reversed(range(TAP_BITS))]
FIXED_COLUMNS = ["vdd", "clk", "rst_n", *ADDRESS, "sae", *DOUT, *BITLINES, *REFERENCES]
READ_COLUMNS = ["vdd", "clk", "rst_n", "pd", "ready", "fault", *TAP, *ADDRESS, "sae", *DOUT, *BITLINES, *REFERENCES,
                *(name for pair in DECISIONS for name in pair)]
MODES_COLUMNS = ["vdd", "clk", "rst_n", "pd", "ready", "fault", *ADDRESS, *DOUT]

# logic levels mean nothing while the supply ramps up, so crossings below this supply are dropped
MIN_SUPPLY = 1.0
ADDRESS_LEAD = 0.1e-9
DATA_LEAD = 1e-9
LAST_READ_MIN = 20e-9


class MeasureError(Exception):
    pass


@dataclass
class Record:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise MeasureError(f"no column {name!r}") from None

    def require(self, names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise MeasureError(f"missing columns: {' '.join(missing)}")


@dataclass
class Read:
    rise: float
    sample: float
    address: int


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: needs a header and at least two rows")
    names = lines[0][1]
    if is_number(names[0]):
        raise MeasureError(f"{path}: first line is data, not vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in the header")

    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
    try:
        data = np.array([fields for _, fields in lines[1:]], dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for number, fields in lines[1:]:
            try:
                row = np.array(fields, dtype=float)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
            if not np.all(np.isfinite(row)):
                raise MeasureError(f"{path}:{number}: value is not finite")

    data = data.T
    if np.any(np.diff(data[0]) < 0):
        raise MeasureError(f"{path}: {names[0]} goes backwards")
    return Record(data[0], dict(zip(names[1:], data[1:])))


def crossings(time, values, threshold):
    """Times and directions (+1 rising, -1 falling) at which values cross threshold."""
    above = np.asarray(values - threshold, dtype=float)
    high = above > 0
    result = []
    for i in np.flatnonzero(high[1:] != high[:-1]):
        d0, d1 = above[i], above[i + 1]
        t = time[i] + (time[i + 1] - time[i]) * (-d0) / (d1 - d0)
        result.append((float(t), 1 if high[i + 1] else -1))
    return result


def value_at(time, values, t):
    return float(np.interp(t, time, values))


def threshold(record):
    return record["vdd"] / 2


def edges(record, name, direction=None):
    times = []
    for t, sense in crossings(record.time, record[name], threshold(record)):
        if value_at(record.time, record["vdd"], t) < MIN_SUPPLY:
            continue
        if direction is None or sense == direction:
            times.append(t)
    return times


def rises(record, name):
    return edges(record, name, 1)


def falls(record, name):
    return edges(record, name, -1)


def logic_at(record, name, t):
    return value_at(record.time, record[name], t) > value_at(record.time, record["vdd"], t) / 2


def bus_at(record, names, t):
    """Integer value of a bus whose names are listed most significant bit first."""
    value = 0
    for name in names:
        value = value << 1 | logic_at(record, name, t)
    return value


def reset_release(record):
    released = rises(record, "rst_n")
    if not released:
        raise MeasureError("RST_N never rises")
    return released[0]


def ready_time(record):
    start = reset_release(record)
    ready = [t for t in rises(record, "ready") if t > start]
    faults = [t for t in rises(record, "fault") if t > start]
    if faults and (not ready or faults[0] < ready[0]):
        raise MeasureError(f"FAULT rises at {faults[0] * 1e9:.3f} ns, before READY")
    if not ready:
        raise MeasureError("READY never rises after RST_N")
    if logic_at(record, "fault", ready[0]):
        raise MeasureError("FAULT is high when READY rises")
    return ready[0]


def calibration(record):
    start = reset_release(record)
    ready = ready_time(record)
    cycles = sum(1 for t in rises(record, "clk") if start < t < ready)

    # TAP and READY switch on the same controller edge, so TAP is read at the next CLK rise
    later = [t for t in rises(record, "clk") if t > ready]
    when = later[0] - ADDRESS_LEAD if later else record.time[-1]
    return cycles, bus_at(record, TAP, when) - 1


def reads(record, start=None):
    if start is None:
        start = ready_time(record)
    clock = [t for t in rises(record, "clk") if t > start]
    end = record.time[-1]
    result = []
    for i, rise in enumerate(clock):
        if i + 1 < len(clock):
            sample = clock[i + 1] - DATA_LEAD
        elif end - rise >= LAST_READ_MIN:
            sample = end
        else:
            continue
        result.append(Read(rise, sample, bus_at(record, ADDRESS, rise - ADDRESS_LEAD)))
    return result


def data_at(record, t):
    return bus_at(record, [DOUT[b] for b in reversed(range(WIDTH))], t)


def access_time(record, read, word):
    worst = 0.0
    data = data_at(record, read.sample)
    for b in range(WIDTH):
        if (data ^ word) >> b & 1:
            continue
        times = [t for t in edges(record, DOUT[b]) if read.rise < t <= read.sample]
        if times:
            worst = max(worst, times[-1] - read.rise)
    return worst


def distances(record, word, start, stops=None):
    """Signed bitline distance from the reference per bit in volts, positive when the bit reads right.

    At a single time when stops is None, else the minimum over [start, stops[b]] for bit b.
    """
    result = []
    for b in range(WIDTH):
        if stops is None:
            times = np.array([start])
        else:
            inside = record.time[(record.time > start) & (record.time < stops[b])]
            times = np.concatenate(([start], inside, [stops[b]]))
        bitline = np.interp(times, record.time, record[BITLINES[b]])
        reference = np.interp(times, record.time, record[REFERENCES[b]])
        sign = 1 if word >> b & 1 else -1
        result.append(float(np.min(sign * (bitline - reference))))
    return result


def sense_window(record, read):
    enable = [t for t in rises(record, "sae") if read.rise < t < read.sample]
    if not enable:
        raise MeasureError(f"SAE never rises in the read of word {read.address} at {read.rise * 1e9:.3f} ns")
    ends = [t for t in falls(record, "sae") if enable[0] < t < read.sample]
    return enable[0], ends[0] if ends else read.sample


def decision_times(record, enable, disable):
    """Per bit, the first fall of either strongarm output below half supply after SAE rises.

    A latch that has not decided by the time SAE falls is taken to decide then.
    """
    result = []
    for positive, negative in DECISIONS:
        lower = np.minimum(record[positive], record[negative])
        times = [t for t, sense in crossings(record.time, lower, threshold(record)) if sense < 0 and enable < t < disable]
        result.append(times[0] if times else disable)
    return result


def power_down_changes(record):
    start = reset_release(record)
    count = 0
    for name in DOUT:
        count += sum(1 for t in edges(record, name) if t > start and logic_at(record, "pd", t))
    return count


def word_figures(record, words, counted, decide=True):
    """Errors, worst access, and bitline distances at SAE and until each latch decides, over reads of every word."""
    addresses = {read.address for read in counted}
    if len(counted) < len(words) or len(addresses) < len(words):
        raise MeasureError(f"{len(counted)} reads of {len(addresses)} addresses, need every one of {len(words)}")

    errors = 0
    access = 0.0
    least = math.inf
    swing = 0.0
    deciding = math.inf
    for read in counted:
        word = words[read.address]
        errors += data_at(record, read.sample) != word
        access = max(access, access_time(record, read, word))

        enable, disable = sense_window(record, read)
        at_enable = distances(record, word, enable)
        least = min(least, *at_enable)
        zeros = [d for b, d in enumerate(at_enable) if not word >> b & 1]
        swing = max(swing, *zeros) if zeros else swing
        if decide:
            stops = decision_times(record, enable, disable)
            deciding = min(deciding, *distances(record, word, enable, stops))

    return {
        "errors": errors,
        "reads": len(counted),
        "access_ns": access * 1e9,
        "min_mv": least * 1e3,
        "swing_mv": swing * 1e3,
        **({"decide_mv": deciding * 1e3} if decide else {}),
    }


def read_figures(record, words):
    record.require(READ_COLUMNS)
    cycles, first_tap = calibration(record)
    figures = word_figures(record, words, reads(record))
    return {"cal_cycles": cycles, "first_tap": first_tap, **figures, "pd_changes": power_down_changes(record)}


def fixed_figures(record, words):
    record.require(FIXED_COLUMNS)
    figures = word_figures(record, words, reads(record, reset_release(record)), decide=False)
    return {name: figures[name] for name in ("errors", "reads", "access_ns", "min_mv")}


def power_down_spans(record, start):
    """(start, end) of every stretch with PD high after start, the last one ending at the record's end if open."""
    changes = sorted([(t, 1) for t in rises(record, "pd")] + [(t, -1) for t in falls(record, "pd")])
    spans = []
    opened = start if logic_at(record, "pd", start) else None
    for t, sense in changes:
        if t <= start:
            continue
        if sense > 0 and opened is None:
            opened = t
        elif sense < 0 and opened is not None:
            spans.append((opened, t))
            opened = None
    if opened is not None:
        spans.append((opened, float(record.time[-1])))
    return spans


def modes_figures(record, words):
    """Figures of the mode bench: reset with PD high, PD inside calibration and between reads, CLK running.

    A read is a CLK rise with PD low. Without READY no read is trusted, so every read after reset counts
    as an error. DOUT must not move from a PD rise until the first read after PD falls.
    """
    record.require(MODES_COLUMNS)
    start = reset_release(record)
    end = float(record.time[-1])
    clock = [t for t in rises(record, "clk") if t > start]
    active = [t for t in clock if not logic_at(record, "pd", t)]
    ready = [t for t in rises(record, "ready") if t > start]
    fault = [t for t in rises(record, "fault") if t > start]
    finish = ready[0] if ready else end

    counted = []
    for rise in active:
        if ready and rise < finish:
            continue
        later = [t for t in clock if t > rise]
        if later:
            sample = later[0] - DATA_LEAD
        elif end - rise >= LAST_READ_MIN:
            sample = end
        else:
            continue
        counted.append(Read(rise, sample, bus_at(record, ADDRESS, rise - ADDRESS_LEAD)))
    if ready:
        errors = sum(data_at(record, read.sample) != words[read.address] for read in counted)
    else:
        errors = len(counted)

    changes = 0
    for begin, stop in power_down_spans(record, start):
        wake = [t for t in active if t > stop]
        close = wake[0] if wake else end
        changes += sum(1 for name in DOUT for t in edges(record, name) if begin < t < close)

    return {
        "errors": errors,
        "reads": len(counted),
        "fault": int(bool(fault)),
        "ready": int(bool(ready)),
        "pd_changes": changes,
        "cal_cycles": sum(1 for t in active if t < finish),
    }


# block runs of the model bench

# a '0' bitline's slope and kick are fitted between these drops below the supply, which the calibrated taps' swing
# spans at every corner
FIT_UPPER = 0.25
FIT_LOWER = 0.75
MODEL_READ_COLUMNS = ["vdd", "vref", "clk", "rst_n", *ADDRESS, "sae", *DOUT, *BITLINES]


def crossing_between(time, values, level, direction, start, stop, what):
    for t, sense in crossings(time, values, level):
        if start < t < stop and sense == direction:
            return t
    edge = "rise" if direction > 0 else "fall"
    raise MeasureError(f"{what}: no {edge} through {level:.4g} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")


def windows(record, name, count):
    """(start, stop) of each read window, from one rise of name at half supply to the next or to the end."""
    starts = rises(record, name)
    if len(starts) != count:
        raise MeasureError(f"{name} rises {len(starts)} times, expected {count}")
    return list(zip(starts, [*starts[1:], float(record.time[-1])]))


def spread(values, what):
    """Mean and sample sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: needs two or more finite values")
    return float(values.mean()), float(values.std(ddof=1))


def bitline_parameters(record, zeros, word_line):
    """Cell current, C_BL, kick and word-line delay from '0' bitlines falling with the word line held on.

    zeros lists the '0' bitlines of each read window, whose start is the rise of wlen. C_BL is the cell current
    over the secant slope between FIT_UPPER and FIT_LOWER below the supply. The secant, extended back to the
    supply, leaves it later than the word line's 50% rise, and the cell current times that delay is the kick.
    """
    record.require(["vdd", "wlen", "icell", word_line, *(BITLINES[b] for read in zeros for b in read)])
    cell = float(record["icell"][-1])
    if cell <= 0:
        raise MeasureError(f"cell current {cell:g} A is not positive")

    delays, slopes, kicks = [], [], []
    for (start, stop), read in zip(windows(record, "wlen", len(zeros)), zeros):
        supply = value_at(record.time, record["vdd"], start)
        rise = crossing_between(record.time, record[word_line], supply / 2, 1, start, stop, word_line)
        delays.append(rise - start)
        for b in read:
            line = record[BITLINES[b]]
            upper = crossing_between(record.time, line, supply - FIT_UPPER, -1, start, stop, BITLINES[b])
            lower = crossing_between(record.time, line, supply - FIT_LOWER, -1, start, stop, BITLINES[b])
            slope = (FIT_LOWER - FIT_UPPER) / (lower - upper)
            slopes.append(slope)
            kicks.append(upper - FIT_UPPER / slope - rise)
    if not slopes:
        raise MeasureError("no '0' bitline to fit")

    return {
        "cell_current": cell,
        "bitline_capacitance": cell / float(np.mean(slopes)),
        "kick": cell * float(np.mean(kicks)),
        "word_line_delay": float(np.mean(delays)),
    }


def replica_delays(record, taps):
    """Per read window: wlen rise to the replica bitline crossing vref, and that crossing to sae's rise."""
    record.require(["vdd", "vref", "wlen", "rbl", "sae"])
    drop = record["rbl"] - record["vref"]
    trips, posts = [], []
    for start, stop in windows(record, "wlen", taps):
        supply = value_at(record.time, record["vdd"], start)
        trip = crossing_between(record.time, drop, 0.0, -1, start, stop, "replica bitline against vref")
        enable = crossing_between(record.time, record["sae"], supply / 2, 1, start, stop, "sae")
        trips.append(trip - start)
        posts.append(enable - trip)
    return trips, posts


def latch_offsets(record, count):
    """Each latch's trip point in bitline minus vref, halfway between the highest input read '0' and the lowest read '1'.

    The input is taken at each sae rise, and the decision just before the next one (or at the record's end).
    """
    record.require(["vdd", "vref", "sae", *BITLINES[:count], *DOUT[:count]])
    enables = rises(record, "sae")
    if len(enables) < 2:
        raise MeasureError(f"sae rises {len(enables)} times, needs two or more")
    end = float(record.time[-1])
    if end - enables[-1] < DATA_LEAD:
        raise MeasureError("the record ends before the last decision settles")
    samples = [t - DATA_LEAD for t in enables[1:]] + [end]

    offsets = []
    for b in range(count):
        inputs = [value_at(record.time, record[BITLINES[b]], t) - value_at(record.time, record["vref"], t)
                  for t in enables]
        ones = [logic_at(record, DOUT[b], t) for t in samples]
        order = np.argsort(inputs)
        inputs = [inputs[i] for i in order]
        ones = [ones[i] for i in order]
        steps = sum(1 for i in range(len(ones) - 1) if ones[i] != ones[i + 1])
        if ones[0] or not ones[-1] or steps != 1:
            pattern = "".join("1" if one else "0" for one in ones)
            raise MeasureError(f"latch {b}: decisions {pattern} over rising inputs are not one step from '0' to '1'")
        first = ones.index(True)
        offsets.append((inputs[first - 1] + inputs[first]) / 2)
    return offsets


def zero_differentials(record, words):
    """Words misread, and vref less each '0' bitline at sae's rise as (address, bit, volts), over every read after reset."""
    record.require(MODEL_READ_COLUMNS)
    counted = reads(record, reset_release(record))
    if not counted:
        raise MeasureError("no read after reset")
    errors = 0
    result = []
    for read in counted:
        word = words[read.address]
        errors += data_at(record, read.sample) != word
        enable, _ = sense_window(record, read)
        reference = value_at(record.time, record["vref"], enable)
        for b in range(WIDTH):
            if not word >> b & 1:
                result.append((read.address, b, reference - value_at(record.time, record[BITLINES[b]], enable)))
    return errors, result


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = f"{value:d}" if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}\n")
    return "".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sevrow.measure", description="figures from a recorded bench")
    commands = parser.add_subparsers(dest="command", required=True)
    helps = {
        "read": "figures of the read bench",
        "fixed": "figures of a read with the tap held by the bench",
        "modes": "figures of the power-down and reset bench",
    }
    for name, text in helps.items():
        command = commands.add_parser(name, help=text)
        command.add_argument("file", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
        table = command.add_mutually_exclusive_group(required=True)
        table.add_argument("--words", help="hex word table the array holds")
        table.add_argument("--rom", help="rom_core netlist whose recorded word table the array holds")
    args = parser.parse_args(argv)
    measures = {"read": read_figures, "fixed": fixed_figures, "modes": modes_figures}

    try:
        words = read_words(args.words) if args.words else netlist_words(args.rom)
        figures = measures[args.command](load(args.file), words)
    except (MeasureError, TableError) as error:
        print(f"sevrow.measure: error: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
