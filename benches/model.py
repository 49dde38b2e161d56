#!/usr/bin/env python3
"""Block runs at this corner's process and temperature at 1.62, 1.80 and 1.98 V, the model's parameters from them,
and the model's differential against a whole-circuit read at this corner's supply."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sevrow import decks, measure, model  # noqa: E402
from sevrow.decks import DeckError, figures, simulate, standard_cells  # noqa: E402
from sevrow.encode import TableError, netlist_words  # noqa: E402

BENCH = "model"

ROM = ROOT / "spice" / "rom_core.spice"
BENCHES = ROOT / "benches"

# the tap that calibration keeps at every corner (read bench: first pass at tap 1)
TAP = 2
CHECK_WORDS = (30, 31)
# signoff's header carries the kit's mismatch only for a row with samples, and model_agreement has none, so the
# mismatch runs switch it on in their own copy of the header, with this seed
MISMATCH_SEED = 1
CELLS = 256
LATCHES = 16
PARALLEL = 2


def fail(message):
    decks.fail(BENCH, message)


def environment(name):
    return decks.environment(BENCH, name)


def replace_line(text, pattern, line, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise DeckError(f"the header has {len(found)} {what} lines, expected one")
    return re.sub(pattern, line, text, flags=re.MULTILINE)


def header_variant(text, vdd, mismatch):
    """The corner's header at another supply, with the kit's mismatch switched on (fixed seed) or off."""
    text = replace_line(text, r"^\.param vdd=\S+[ \t]*$", f".param vdd={vdd:g}", "supply")
    text = replace_line(text, r"^\.param MC_MM_SWITCH=\S+[ \t]*$", f".param MC_MM_SWITCH={int(mismatch)}", "mismatch")
    if mismatch:
        text = replace_line(text, r"^\.option seed=\S+[ \t]*$", f".option seed={MISMATCH_SEED}", "seed")
    return text


def tag(vdd):
    return f"{round(vdd * 100):d}"


def zeros(word):
    return [b for b in range(model.WIDTH) if not word >> b & 1]


def run(job):
    folder, deck, temperature, params, header, netlist, cells = job
    log = simulate(folder, deck, temperature, params, header, netlist, cells)
    return figures(log)


def relative_sigma(values):
    """Sigma over mean of the mismatch run's cell currents."""
    names = [f"cell_current_{k}" for k in range(CELLS)]
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"no figure {missing[0]} from the mismatch run")
    mean, sigma = measure.spread([values[name] for name in names], "cell currents")
    if mean <= 0:
        raise measure.MeasureError(f"mean cell current {mean:g} A is not positive")
    return sigma / mean


def supply_parameters(folder, words, values):
    """Model parameters at one supply from its four block runs."""
    bitline = measure.bitline_parameters(measure.load(folder / "bitline" / "bitline.data"),
                                         [zeros(words[address]) for address in CHECK_WORDS], "wl15")
    trips, posts = measure.replica_delays(measure.load(folder / "replica" / "replica.data"), model.TAPS)

    cell_sigma = relative_sigma(values["mismatch"])
    offsets = measure.latch_offsets(measure.load(folder / "mismatch" / "offset.data"), LATCHES)
    offset_mean, offset_sigma = measure.spread(offsets, "latch offsets")

    if "inoise_total" not in values["noise"]:
        raise measure.MeasureError(f"{folder / 'noise'}: no figure inoise_total")

    return model.Parameters(
        cell_current=bitline["cell_current"],
        cell_sigma=cell_sigma,
        bitline_capacitance=bitline["bitline_capacitance"],
        kick=bitline["kick"],
        word_line_delay=bitline["word_line_delay"],
        trip_delay=tuple(trips),
        post_delay=tuple(posts),
        offset_mean=offset_mean,
        offset_sigma=offset_sigma,
        noise_sigma_estimate=values["noise"]["inoise_total"],
    )


def print_parameters(corner):
    for vdd in corner.supplies:
        p = model.parameters(corner, vdd)
        suffix = tag(vdd)
        print(f"cell_ua_{suffix} = {p.cell_current * 1e6:.4f}")
        print(f"cell_sigma_pct_{suffix} = {p.cell_sigma * 100:.4f}")
        print(f"cbl_ff_{suffix} = {p.bitline_capacitance * 1e15:.4f}")
        print(f"kick_fc_{suffix} = {p.kick * 1e15:.4f}")
        print(f"kick_mv_{suffix} = {p.kick / p.bitline_capacitance * 1e3:.4f}")
        print(f"wl_delay_ps_{suffix} = {p.word_line_delay * 1e12:.2f}")
        for tap in range(model.TAPS):
            print(f"trip_ps_tap{tap}_{suffix} = {p.trip_delay[tap] * 1e12:.2f}")
            print(f"tpost_ps_tap{tap}_{suffix} = {p.post_delay[tap] * 1e12:.2f}")
        for tap in range(model.TAPS):
            print(f"swing_mv_tap{tap}_{suffix} = {model.swing(corner, vdd, tap) * 1e3:.2f}")
        print(f"offset_mean_mv_{suffix} = {p.offset_mean * 1e3:.4f}")
        print(f"offset_sigma_mv_{suffix} = {p.offset_sigma * 1e3:.4f}")
        print(f"noise_sigma_estimate_mv_{suffix} = {p.noise_sigma_estimate * 1e3:.4f}")


def agreement(corner, vdd, differentials):
    """Error of the model's differential at the tap against the mean over every '0' bitline of the read, in percent."""
    measured = sum(volts for _, _, volts in differentials) / len(differentials)
    predicted = model.differential(corner, vdd, TAP)
    worst = max(abs(predicted - volts) / abs(volts) for _, _, volts in differentials)
    return measured, predicted, abs(predicted - measured) / abs(measured) * 100, worst * 100


def main():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    name = environment("SIGNOFF_CORNER")
    process = environment("SIGNOFF_PROCESS")
    temperature = float(environment("SIGNOFF_TEMP"))
    here = float(environment("SIGNOFF_VDD"))
    if not any(abs(here - vdd) < 1e-6 for vdd in model.SUPPLIES):
        fail(f"the corner's supply {here:g} V is not one of the model's supplies")

    try:
        cells = standard_cells(header)
        words = netlist_words(ROM)
        text = header.read_text()

        jobs = {}
        for vdd in model.SUPPLIES:
            place = folder / tag(vdd)
            place.mkdir(parents=True, exist_ok=True)
            nominal = place / "header.spice"
            nominal.write_text(header_variant(text, vdd, mismatch=False))
            mismatch = place / "header_mismatch.spice"
            mismatch.write_text(header_variant(text, vdd, mismatch=True))
            for part in ("bitline", "replica", "noise"):
                jobs[(vdd, part)] = (place / part, BENCHES / f"model_{part}.sp", temperature, {}, nominal, netlist, cells)
            jobs[(vdd, "mismatch")] = (place / "mismatch", BENCHES / "model_mismatch.sp", temperature, {}, mismatch,
                                       netlist, cells)
        read_header = folder / "header_read.spice"
        read_header.write_text(header_variant(text, here, mismatch=False))
        bits = {f"tap{bit}": TAP >> bit & 1 for bit in range(measure.TAP_BITS)}
        order = [("read", "read"), *jobs]
        jobs[("read", "read")] = (folder / "read", BENCHES / "model_read.sp", temperature, bits, read_header, netlist,
                                  cells)

        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            results = dict(zip(order, pool.map(run, [jobs[key] for key in order])))

        parameters = {}
        for vdd in model.SUPPLIES:
            values = {part: results[(vdd, part)] for part in ("bitline", "replica", "noise", "mismatch")}
            parameters[vdd] = supply_parameters(folder / tag(vdd), words, values)
        corner = model.Corner(name=name, process=process, temperature=temperature, words=tuple(words),
                              parameters=parameters)
        model.save(corner, folder / "model.json")
        corner = model.load(folder / "model.json")

        errors, differentials = measure.zero_differentials(measure.load(folder / "read" / "read.data"), words)
        if not differentials:
            raise measure.MeasureError("the read holds no '0' bit")
    except (DeckError, measure.MeasureError, TableError, model.ModelError) as error:
        fail(str(error))

    print_parameters(corner)

    # compared: vref less the bitline at sae's 50% rise, model against the mean over every '0' bitline of
    # words 30, 31, 0 and 16 read at the tap; the worst single bitline is printed beside it
    measured, predicted, error, worst = agreement(corner, here, differentials)
    print(f"tap = {TAP}")
    print(f"read_errors = {errors}")
    print(f"read_zeros = {len(differentials)}")
    print(f"transistor_differential_mv = {measured * 1e3:.2f}")
    print(f"model_differential_mv = {predicted * 1e3:.2f}")
    print(f"differential_error_worst_pct = {worst:.3f}")
    print(f"differential_error_pct = {error:.3f}")


if __name__ == "__main__":
    main()
