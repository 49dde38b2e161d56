import argparse
import math
import os
import sys
from datetime import datetime
from pathlib import Path

GDS_TIMESTAMP = datetime(2026, 1, 1)

# gdstk is imported where a drawing is made: the PDK's Python, which renders the picture, lacks it

TOP = "rom_core"
COLUMNS = 16

# sky130 GDS layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
UPPER = {MET3: (VIA2,), MET4: (VIA2, VIA3)}
WIDTH = {MET2: 0.26, MET3: 0.33, MET4: 0.33}

# one row pair: substrate tap strip, source, gate, shared drain, gate, source
CELL_W = 0.42
CELL_L = 3.5
SOURCE = (0.61, 0.90)
GATE = (SOURCE[1], SOURCE[1] + CELL_L)
AXIS = GATE[1] + 0.145
# pairs share the tap strip's outer 0.34 um
PAIR = 2 * AXIS - 0.34
SOURCE_Y = 0.755
CONTACT_X = (0.125, 0.295)
BITLINE_X = (0.08, 0.34)

# Columns come in mirrored pairs that share one set of source-line tracks. The left column is drawn
# as is and the right one mirrored about x = mirror; x is taken from the left column's origin.
LAYERS = {"vss": MET2, "slv": MET2, "sla": MET3, "slb": MET4}
# sla and slb trade met3 and met4 halfway up the array, so that every bitline runs beside each
# layer for half its length
SWAPPED = {"sla": MET4, "slb": MET3}
SLOTS = (0.64, 1.05, 1.45, 1.86)
# sla and slb take the outer slots, and the order flips from one pair to the next so that across
# the gap between pairs each faces itself
ORDERS = (("sla", "vss", "slv", "slb"), ("slb", "slv", "vss", "sla"))
STUB_LEFT = 0.48
# the right column's stub runs this far above the left one's, so that both cross every track
RAISE = 0.54
# at this gap the precharge columns of neighbouring pairs share their supply li
PAIR_GAP = 0.63
# mirrored precharge columns face each other with npc reaching 0.93 right of the column origin
PRECHARGE_MIRROR = 2 * 0.93 + 0.27
# A vss line on met1 runs in the gap between pairs. Without it the bitlines across the gap couple
# 3.2 fF to each other, and the edge bitlines, whose neighbour there is the dummy on vss, fell 1.6%
# slower than the rest
SHIELD = 0.14

# rails below the array: (line, layer, low y, high y)
STRAPS = [("vss", MET1, -0.70, -0.40), ("slv", MET1, -1.30, -1.00),
          ("sla", MET2, -1.80, -1.46), ("slb", MET4, -2.60, -2.26)]


class LayoutError(Exception):
    pass


def box(cell, layer, x0, y0, x1, y1):
    import gdstk
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(cell, layer, text, x, y):
    import gdstk
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def reference(cell, origin, mirror_x=False, mirror_y=False):
    import gdstk
    return gdstk.Reference(cell, origin, rotation=math.pi if mirror_x else 0, x_reflection=mirror_x != mirror_y)


class Core:
    """Geometry of one core: the lines its column pairs share, their slots and its row pairs."""

    def __init__(self, lines, pairs):
        import gdstk
        self.lines = lines
        self.pairs = pairs
        if len(lines) == 1:
            self.mirror = PRECHARGE_MIRROR
            self.slots = (round(PRECHARGE_MIRROR / 2, 3),)
            self.orders = (lines,)
            self.levels = (SOURCE_Y, SOURCE_Y)
        else:
            self.mirror = SLOTS[0] + SLOTS[-1]
            self.slots = SLOTS
            self.orders = ORDERS
            self.levels = (SOURCE_Y, SOURCE_Y + RAISE)
        self.pitch = round(self.mirror + PAIR_GAP, 3)
        self.stub_right = max(self.slots[-1], self.mirror - self.slots[0]) + 0.16
        self.top = pairs * PAIR
        reach = max(self.own_x(column, "vss") for column in (-1, COLUMNS)) + 0.16
        self.edge_left = self.column_x(-1) - reach - 0.2
        self.edge_right = self.column_x(COLUMNS) + reach + 0.2
        # word-line contacts clear the left dummy bitline on met1
        self.left = self.column_x(-1) - BITLINE_X[1] - 0.14 - 0.94
        self.right = self.edge_right
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(TOP)
        self.bits = [self.bit_cell(f"rom_core_bit_{side}", level) for side, level in zip(("left", "right"), self.levels)]
        self.dummies = {(column, half): self.dummy_cell(f"rom_core_dummy_{side}_{half}", column, half)
                        for side, column in (("left", -1), ("right", COLUMNS)) for half in (0, 1)}
        self.pads = {(number, half): self.pad_cell(f"rom_core_pads_{number}_{half}", order, half)
                     for number, order in enumerate(self.orders) for half in (0, 1)}
        self.ptap = self.ptap_cell()
        self.ntap = self.ntap_cell()
        self.precharge = self.precharge_cell()

    def layer(self, line, half):
        return SWAPPED.get(line, LAYERS[line]) if half else LAYERS[line]

    def half(self, pair):
        return int(pair >= self.pairs // 2)

    def order(self, column):
        return self.orders[(column // 2) % len(self.orders)]

    def column_x(self, column):
        """Origin of a column; odd columns are drawn mirrored about it."""
        pair, side = divmod(column, 2)
        return pair * self.pitch + side * self.mirror

    def bitline_x(self, column):
        return self.column_x(column) + (-1 if column % 2 else 1) * sum(BITLINE_X) / 2

    def slot_x(self, column, line):
        return (column // 2) * self.pitch + self.slots[self.order(column).index(line)]

    def own_x(self, column, line):
        """A track's x in the column's own drawing, before it is mirrored."""
        return abs(self.slot_x(column, line) - self.column_x(column))

    def near(self, column):
        """The line on the pair's slot nearest this column."""
        return self.order(column)[-1 if column % 2 else 0]

    def stub_y(self, row, column):
        level = self.levels[column % 2]
        return (row // 2) * PAIR + (level if row % 2 == 0 else 2 * AXIS - level)

    def place(self, cell, column, y, mirror_y=False):
        self.cell.add(reference(cell, (self.column_x(column), y), column % 2 == 1, mirror_y))

    # one cell of the array, row 2k of a pair, drawn as a left column; row 2k+1 is its mirror image about AXIS
    def bit_cell(self, name, level):
        cell = self.library.new_cell(name)
        box(cell, DIFF, 0, SOURCE[0], CELL_W, AXIS)
        for y in (SOURCE_Y, AXIS):
            box(cell, LICON, CONTACT_X[0], y - 0.085, CONTACT_X[1], y + 0.085)
        box(cell, LI, 0.045, AXIS - 0.115, 0.375, AXIS + 0.115)
        box(cell, MCON, CONTACT_X[0], AXIS - 0.085, CONTACT_X[1], AXIS + 0.085)

        # source to the first slot on li, up to both stub levels so that the pair's two cells match
        mcon_x = SLOTS[0]
        box(cell, LI, 0.045, SOURCE_Y - 0.115, mcon_x + 0.115, SOURCE_Y + 0.115)
        top = max(self.levels) + 0.115
        if top > SOURCE_Y + 0.115:
            box(cell, LI, mcon_x - 0.085, SOURCE_Y - 0.115, mcon_x + 0.085, top)
        square(cell, MCON, mcon_x, level, 0.17)
        box(cell, MET1, STUB_LEFT, level - 0.13, self.stub_right, level + 0.13)
        return cell

    # An edge column has no transistor. Its stub ties a copy of the track nearest the array, drawn
    # on the layers of the line it stands in for, to vss, so that the edge bitlines see the same
    # tracks beyond their neighbours as every other bitline.
    def dummy_cell(self, name, column, half):
        cell = self.library.new_cell(name)
        level = self.levels[column % 2]
        vss = self.own_x(column, "vss")
        box(cell, MET1, STUB_LEFT, level - 0.13, vss + 0.16, level + 0.13)
        for line in dict.fromkeys((self.near(column), "vss")):
            square(cell, VIA1, self.own_x(column, line), level, 0.15)
            self.pad(cell, self.own_x(column, line), self.layer(line, half))
        return cell

    # a landing pad on met2 for a line above it, under both stub levels
    def pad(self, cell, x, layer):
        if layer not in UPPER:
            return
        low, high = min(self.levels), max(self.levels)
        box(cell, MET2, x - 0.14, low - 0.185, x + 0.14, high + 0.185)
        if layer == MET4:
            box(cell, MET3, x - 0.165, low - 0.135, x + 0.165, high + 0.135)
        for via in UPPER[layer]:
            square(cell, via, x, (low + high) / 2, 0.2)

    def pad_cell(self, name, order, half):
        cell = self.library.new_cell(name)
        for line, x in zip(order, self.slots):
            self.pad(cell, x, self.layer(line, half))
        return cell

    # the tap strip's contact to a vss track
    def ptap_cell(self):
        cell = self.library.new_cell("rom_core_ptap")
        square(cell, LICON, 0, 0.17, 0.17)
        square(cell, MCON, 0, 0.17, 0.17)
        box(cell, MET1, -0.16, 0.03, 0.16, 0.31)
        square(cell, VIA1, 0, 0.17, 0.15)
        return cell

    # the n-tap strip's contact to vdd above one column
    def ntap_cell(self):
        cell = self.library.new_cell("rom_core_ntap")
        x = sum(CONTACT_X) / 2
        square(cell, LICON, x, 0.17, 0.17)
        square(cell, MCON, x, 0.17, 0.17)
        return cell

    # precharge, keeper inverter, keeper and clamp of one bitline, above the top tap strip
    def precharge_cell(self):
        cell = self.library.new_cell("rom_core_precharge")

        # nfets: clamp (gate pd) and keeper inverter (gate bl)
        box(cell, DIFF, 0, 0.61, CELL_W, 1.78)
        for y in (0.755, 1.195, 1.635):
            box(cell, LICON, CONTACT_X[0], y - 0.085, CONTACT_X[1], y + 0.085)
        box(cell, POLY, -0.13, 1.34, 0.88, 1.49)

        # pfets: keeper inverter (gate bl), keeper 0.42/4 (gate kb), precharge 0.64/0.25 (gate pchb)
        box(cell, DIFF, 0, 2.30, CELL_W, 7.38)
        box(cell, DIFF, 0, 7.38, 0.64, 8.17)
        for y in (2.445, 2.985, 7.275, 8.025):
            box(cell, LICON, CONTACT_X[0], y - 0.085, CONTACT_X[1], y + 0.085)
        box(cell, POLY, -0.13, 2.59, 0.88, 2.84)
        box(cell, POLY, 0.61, 1.34, 0.88, 2.84)
        box(cell, POLY, -0.13, 3.13, 0.91, 7.13)

        # poly contacts: inverter input to the bitline, keeper gate to kb
        for y in (2.04, 3.285):
            square(cell, LICON, 0.745, y, 0.17)
            square(cell, NPC, 0.745, y, 0.37)
            box(cell, LI, 0.58, y - 0.115, 0.91, y + 0.115)
        square(cell, MCON, 0.745, 2.04, 0.17)
        box(cell, MET1, BITLINE_X[0], 1.895, 0.89, 2.185)

        # bitline drains
        for y in (0.755, 7.275):
            box(cell, LI, 0.045, y - 0.115, 0.375, y + 0.115)
            box(cell, MCON, CONTACT_X[0], y - 0.085, CONTACT_X[1], y + 0.085)

        # kb: both inverter drains and the keeper gate
        box(cell, LI, 0.045, 1.52, 0.375, 2.56)
        box(cell, LI, 0.045, 2.33, 0.75, 2.56)
        box(cell, LI, 0.58, 2.33, 0.75, 3.40)

        # vss down to the top tap strip, vdd up to the n-tap strip, both on li at the left
        box(cell, LI, -0.40, 1.08, 0.375, 1.31)
        box(cell, LI, -0.40, 0.085, -0.23, 1.31)
        box(cell, LI, -0.40, 2.87, 0.375, 3.10)
        box(cell, LI, -0.40, 2.87, -0.23, 8.695)
        box(cell, LI, 0.045, 7.91, 0.375, 8.695)
        return cell

    def poly_contact(self, name, y, high):
        top = self.cell
        x = self.left
        if high is not None:
            box(top, POLY, x, y - high, x + 0.47, y + high)
        square(top, LICON, x + 0.235, y, 0.17)
        square(top, NPC, x + 0.235, y, 0.37)
        box(top, LI, x + 0.07, y - 0.17, x + 0.40, y + 0.17)
        square(top, MCON, x + 0.235, y, 0.17)
        box(top, MET1, x, y - 0.2, x + 0.9, y + 0.2)
        label(top, MET1, name, x + 0.45, y)

    # a track changes layer on the met4 line's pad nearest the middle of the array, whose via3 joins the two
    def track(self, line, x, low, high):
        lower, upper = self.layer(line, 0), self.layer(line, 1)
        if lower == upper:
            box(self.cell, lower, x - WIDTH[lower] / 2, low, x + WIDTH[lower] / 2, high)
            return
        middle = (self.pairs // 2) * PAIR + sum(self.levels) / 2
        if lower == MET4:
            middle = (self.pairs // 2 - 1) * PAIR + 2 * AXIS - sum(self.levels) / 2
        box(self.cell, lower, x - WIDTH[lower] / 2, low, x + WIDTH[lower] / 2, middle + 0.165)
        box(self.cell, upper, x - WIDTH[upper] / 2, middle - 0.165, x + WIDTH[upper] / 2, high)

    def strip(self, layer, low, high):
        box(self.cell, layer, self.edge_left, low, self.edge_right, high)

    def draw(self, rows):
        top = self.cell
        every = range(-1, COLUMNS + 1)
        real = range(COLUMNS)
        tracks = [(self.slot_x(column, line), line) for column in real[::2] for line in self.order(column)]
        tracks += [(self.slot_x(column, "vss"), "vss") for column in (-1, COLUMNS)]

        # array: the drawn cells, the pads, and one via1 per cell on the line the table chooses
        for pair in range(self.pairs):
            y = pair * PAIR
            for column in every:
                if column in real:
                    piece = self.bits[column % 2]
                    pads = self.pads[(column // 2) % len(self.orders), self.half(pair)]
                    if column % 2 == 0 and pads.polygons:
                        self.place(pads, column, y)
                        self.place(pads, column, y + 2 * AXIS, mirror_y=True)
                else:
                    piece = self.dummies[column, self.half(pair)]
                self.place(piece, column, y)
                self.place(piece, column, y + 2 * AXIS, mirror_y=True)
                if column not in real:
                    continue
                for row in (2 * pair, 2 * pair + 1):
                    line = rows[row][COLUMNS - 1 - column]
                    square(top, VIA1, self.slot_x(column, line), self.stub_y(row, column), 0.15)

        # word lines are the cells' own gates. A 3.5 um poly line about 28 um long is 8 squares at
        # 48.2 ohm/sq, 390 ohm, and with about 220 fF of gates its RC/2 is near 45 ps against the
        # 1.2 ns word-line budget, so each word line is contacted at the driver end only
        for row in range(2 * self.pairs):
            low = (row // 2) * PAIR + (GATE[0] if row % 2 == 0 else 2 * AXIS - GATE[1])
            box(top, POLY, self.left, low, self.right, low + CELL_L)
            self.poly_contact(f"wl{row}", low + CELL_L / 2, None)

        # tap strips under the array and the precharge columns
        base = self.top
        for pair in range(self.pairs + 1):
            y = pair * PAIR
            self.strip(TAP, y, y + 0.34)
            self.strip(LI, y + 0.085, y + 0.255)
            for x, line in tracks:
                if line == "vss":
                    top.add(reference(self.ptap, (x, y)))
        self.strip(TAP, base + 8.44, base + 8.78)
        self.strip(LI, base + 8.525, base + 8.695)
        for column in every:
            self.place(self.ntap, column, base + 8.44)
            if column in real:
                self.place(self.precharge, column, base)
        box(top, POLY, self.left, base + 0.90, self.right, base + 1.05)
        self.poly_contact("pd", base + 0.975, 0.135)
        box(top, POLY, self.left, base + 7.63, self.right, base + 7.88)
        self.poly_contact("pchb", base + 7.755, 0.135)
        box(top, MET1, self.edge_left, base + 8.44, self.edge_right, base + 8.78)
        label(top, MET1, "vdd", self.edge_left + 0.5, base + 8.61)

        # bitlines, a dummy bitline on vss at each edge, and a vss shield between pairs
        half = (BITLINE_X[1] - BITLINE_X[0]) / 2
        for column in every:
            x = self.bitline_x(column)
            if column in real:
                box(top, MET1, x - half, AXIS - 0.145, x + half, base + 7.45)
                label(top, MET1, f"bl{column}", x, base + 5.0)
            else:
                box(top, MET1, x - half, STRAPS[0][2], x + half, base + 7.45)
        for column in range(-1, COLUMNS, 2):
            x = (self.bitline_x(column) + self.bitline_x(column + 1)) / 2
            box(top, MET1, x - SHIELD / 2, STRAPS[0][2], x + SHIELD / 2, base + 7.45)

        # source-line tracks of every pair, joined by the straps below the array
        for column in (-1, COLUMNS):
            if self.near(column) != "vss":
                self.track(self.near(column), self.slot_x(column, self.near(column)), 0, base + 0.34)
        low_x = min(x for x, _ in tracks) - 0.2
        high_x = max(x for x, _ in tracks) + 0.2
        for name, layer, low, high in STRAPS:
            if name not in self.lines:
                continue
            box(top, layer, low_x, low, high_x, high)
            label(top, layer, name, low_x + 0.5, (low + high) / 2)
            middle = (low + high) / 2
            for x, line in tracks:
                if line != name:
                    continue
                start = low
                if LAYERS[name] != layer:
                    side = 0.15 if layer == MET1 else 0.2
                    square(top, VIA1 if layer == MET1 else VIA2, x, middle, side)
                    start = middle - (0.16 if layer == MET1 else 0.165)
                self.track(name, x, start, base + 0.34)

        # implants and the n-well
        left, right = self.edge_left - 0.2, self.edge_right + 0.2
        for pair in range(self.pairs + 1):
            y = pair * PAIR
            box(top, PSDM, left, y - 0.135, right, y + 0.475)
            if pair < self.pairs:
                box(top, NSDM, left, y + 0.475, right, y + PAIR - 0.135)
        box(top, NSDM, left, base + 0.475, right, base + 2.04)
        box(top, PSDM, left, base + 2.04, right, base + 8.305)
        box(top, NSDM, left, base + 8.305, right, base + 8.905)
        box(top, NWELL, left, base + 2.12, right, base + 8.96)
        return self.library


def coded(rows):
    """The core for rows of source-line names (vss, slv, sla, slb), bit 15 first, as the encoder codes them."""
    if len(rows) != COLUMNS or any(len(row) != COLUMNS for row in rows):
        raise LayoutError(f"expected {COLUMNS} rows of {COLUMNS} cells")
    if strangers := sorted({line for row in rows for line in row} - set(LAYERS)):
        raise LayoutError(f"unknown source lines {', '.join(strangers)}")
    return Core(tuple(LAYERS), COLUMNS // 2).draw(rows)


def plain(rows=32):
    """A conventional NOR array of the same cell: every source on ground, one row per word."""
    return Core(("vss",), rows // 2).draw([["vss"] * COLUMNS] * rows)


def stage(library, path):
    """Write the drawing beside path under a temporary name, and return that name for os.replace."""
    path = Path(path)
    if not path.parent.is_dir():
        raise LayoutError(f"cannot write {path}: no folder {path.parent}")
    temporary = path.with_name(f".{path.name}.tmp")
    # a fixed timestamp: the same table draws the same bytes, so a later make rom keeps the drawing that the runs read
    library.write_gds(str(temporary), timestamp=GDS_TIMESTAMP)
    return temporary


def write(library, path):
    os.replace(stage(library, path), path)


def area_um2(path):
    import gdstk
    library = gdstk.read_gds(str(path))
    (low_x, low_y), (high_x, high_y) = next(cell for cell in library.top_level() if cell.name == TOP).bounding_box()
    return (high_x - low_x) * (high_y - low_y), high_x - low_x, high_y - low_y


def render(gds, png, width=400):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise LayoutError(f"no layer properties at {properties}; set PDK_ROOT")
    view.load_layer_props(str(properties))
    view.max_hier()
    extent = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(width * extent.height() / extent.width())
    view.save_image_with_options(str(png), width, height, 0, 1, 0, extent, False)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sevrow.layout", description="plain array for comparison, and the layout picture")
    commands = parser.add_subparsers(dest="command", required=True)
    drawn = commands.add_parser("plain", help="draw the 32-row array with every source on ground")
    drawn.add_argument("out", help="GDS to write")
    picture = commands.add_parser("render", help="write a PNG of a GDS (needs the klayout module)")
    picture.add_argument("gds")
    picture.add_argument("png")
    args = parser.parse_args(argv)

    try:
        if args.command == "plain":
            write(plain(), args.out)
            area, width, height = area_um2(args.out)
            print(f"plain 32-row array: {width:.2f} x {height:.2f} um, {area:.0f} um2")
        else:
            if not Path(args.gds).is_file():
                raise LayoutError(f"{args.gds}: no such file")
            if not Path(args.png).parent.is_dir():
                raise LayoutError(f"cannot write {args.png}: no folder {Path(args.png).parent}")
            render(args.gds, args.png)
    except LayoutError as error:
        print(f"sevrow.layout: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
