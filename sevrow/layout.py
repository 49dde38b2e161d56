import argparse
import os
import sys
from pathlib import Path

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
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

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

# source-line tracks beside each column: centre x and layer
TRACKS = {"vss": (0.64, MET2), "slv": (1.04, MET2), "sla": (1.45, MET3), "slb": (2.08, MET3)}
STUB_LEFT = 0.48

# the precharge column reaches 0.40 left of its diffusion and 0.91 right of it on li
PRECHARGE_SPAN = 0.40 + 0.91 + 0.17

# rails below the array: (line, layer, low y, high y)
STRAPS = [("vss", MET1, -0.70, -0.40), ("slv", MET1, -1.30, -1.00),
          ("sla", MET2, -1.80, -1.46), ("slb", MET2, -2.30, -1.96)]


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


class Core:
    """Geometry of one core: the tracks a column carries, its pitch and its row pairs."""

    def __init__(self, lines, pairs):
        import gdstk
        self.lines = lines
        self.pairs = pairs
        self.stub_right = max(TRACKS[line][0] for line in lines) + 0.16
        # a column's stubs end 0.14 from the next column's bitline
        array_pitch = self.stub_right + 0.14 - BITLINE_X[0]
        self.pitch = round(max(array_pitch, PRECHARGE_SPAN), 2)
        self.top = pairs * PAIR
        self.left = -self.pitch - 1.0
        self.right = COLUMNS * self.pitch + self.stub_right
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(TOP)
        self.bit = self.bit_cell("rom_core_bit", dummy=False)
        self.dummy = self.bit_cell("rom_core_dummy", dummy=True)
        self.ptap = self.tap_cell("rom_core_ptap", ground=True)
        self.ntap = self.tap_cell("rom_core_ntap", ground=False)
        self.precharge = self.precharge_cell()

    # one cell of the array, row 2k of a pair; row 2k+1 is its mirror image about AXIS
    def bit_cell(self, name, dummy):
        cell = self.library.new_cell(name)
        if not dummy:
            box(cell, DIFF, 0, SOURCE[0], CELL_W, AXIS)
            for y in (SOURCE_Y, AXIS):
                box(cell, LICON, CONTACT_X[0], y - 0.085, CONTACT_X[1], y + 0.085)
            box(cell, LI, 0.045, AXIS - 0.115, 0.375, AXIS + 0.115)
            box(cell, MCON, CONTACT_X[0], AXIS - 0.085, CONTACT_X[1], AXIS + 0.085)

            # source to the tracks on li, then up to the met1 stub
            mcon_x = TRACKS["vss"][0]
            box(cell, LI, 0.045, SOURCE_Y - 0.115, mcon_x + 0.115, SOURCE_Y + 0.115)
            square(cell, MCON, mcon_x, SOURCE_Y, 0.17)
        box(cell, MET1, STUB_LEFT, SOURCE_Y - 0.13, self.stub_right, SOURCE_Y + 0.13)

        # the upper lines drop to met2 pads here, so the choice of line is one via1
        for line in self.lines:
            x, layer = TRACKS[line]
            if layer == MET3:
                box(cell, MET2, x - 0.14, SOURCE_Y - 0.185, x + 0.14, SOURCE_Y + 0.185)
                square(cell, VIA2, x, SOURCE_Y, 0.2)
        if dummy:
            square(cell, VIA1, TRACKS["vss"][0], SOURCE_Y, 0.15)
        return cell

    # one column's piece of a tap strip; the pieces abut into one strip across the core
    def tap_cell(self, name, ground):
        cell = self.library.new_cell(name)
        box(cell, TAP, 0, 0, self.pitch, 0.34)
        box(cell, LI, 0, 0.085, self.pitch, 0.255)
        x = TRACKS["vss"][0] if ground else sum(CONTACT_X) / 2
        square(cell, LICON, x, 0.17, 0.17)
        square(cell, MCON, x, 0.17, 0.17)
        if ground:
            box(cell, MET1, STUB_LEFT, 0.03, STUB_LEFT + 0.32, 0.31)
            square(cell, VIA1, x, 0.17, 0.15)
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

    def column_x(self, column):
        return column * self.pitch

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

    def draw(self, rows):
        import gdstk
        top, pitch = self.cell, self.pitch
        every = range(-1, COLUMNS + 1)

        # array: the drawn cells, and one via1 per cell on the line the table chooses
        for pair in range(self.pairs):
            y = pair * PAIR
            for column in every:
                x = self.column_x(column)
                real = 0 <= column < COLUMNS
                piece = self.bit if real else self.dummy
                top.add(gdstk.Reference(self.ptap, (x, y)))
                top.add(gdstk.Reference(piece, (x, y)))
                top.add(gdstk.Reference(piece, (x, y + 2 * AXIS), x_reflection=True))
                if not real:
                    continue
                for row, source_y in ((2 * pair, y + SOURCE_Y), (2 * pair + 1, y + 2 * AXIS - SOURCE_Y)):
                    line = rows[row][COLUMNS - 1 - column]
                    square(top, VIA1, x + TRACKS[line][0], source_y, 0.15)

        # word lines are the cells' own gates. A 3.5 um poly line about 45 um long is 13 squares at
        # 48.2 ohm/sq, 620 ohm, and with about 220 fF of gates its RC/2 is near 70 ps against the
        # 1.2 ns word-line budget, so each word line is contacted at the driver end only
        for row in range(2 * self.pairs):
            low = (row // 2) * PAIR + (GATE[0] if row % 2 == 0 else 2 * AXIS - GATE[1])
            box(top, POLY, self.left, low, self.right, low + CELL_L)
            self.poly_contact(f"wl{row}", low + CELL_L / 2, None)

        # precharge columns and the top strips
        base = self.top
        for column in every:
            x = self.column_x(column)
            top.add(gdstk.Reference(self.ptap, (x, base)))
            top.add(gdstk.Reference(self.ntap, (x, base + 8.44)))
            square(top, MCON, x + sum(CONTACT_X) / 2, base + 8.61, 0.17)
            if 0 <= column < COLUMNS:
                top.add(gdstk.Reference(self.precharge, (x, base)))
        box(top, POLY, self.left, base + 0.90, self.right, base + 1.05)
        self.poly_contact("pd", base + 0.975, 0.135)
        box(top, POLY, self.left, base + 7.63, self.right, base + 7.88)
        self.poly_contact("pchb", base + 7.755, 0.135)
        box(top, MET1, -pitch, base + 8.44, self.right, base + 8.78)
        label(top, MET1, "vdd", -pitch + 0.5, base + 8.61)

        # bitlines, and a dummy bitline on vss at each edge
        for column in every:
            x = self.column_x(column)
            if 0 <= column < COLUMNS:
                box(top, MET1, x + BITLINE_X[0], AXIS - 0.145, x + BITLINE_X[1], base + 7.45)
                label(top, MET1, f"bl{column}", x + 0.21, base + 5.0)
            else:
                box(top, MET1, x + BITLINE_X[0], STRAPS[0][2], x + BITLINE_X[1], base + 7.45)

        # source lines of every column, joined by the straps below the array
        for name, layer, low, high in STRAPS:
            if name not in self.lines:
                continue
            box(top, layer, -pitch, low, (COLUMNS + 1) * pitch, high)
            label(top, layer, name, -pitch + 0.5, (low + high) / 2)
            centre, line_layer = TRACKS[name]
            half = 0.13 if line_layer == MET2 else 0.165
            for column in every:
                x = self.column_x(column) + centre
                middle = (low + high) / 2
                square(top, VIA1 if layer == MET1 else VIA2, x, middle, 0.15 if layer == MET1 else 0.2)
                reach = 0.16 if layer == MET1 else 0.165
                box(top, line_layer, x - half, middle - reach, x + half, base + 0.34)

        # implants and the n-well
        left, right = -pitch - 0.2, COLUMNS * pitch + pitch + 0.2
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
    if strangers := sorted({line for row in rows for line in row} - set(TRACKS)):
        raise LayoutError(f"unknown source lines {', '.join(strangers)}")
    return Core(tuple(TRACKS), COLUMNS // 2).draw(rows)


def plain(rows=32):
    """A conventional NOR array of the same cell: every source on ground, one row per word."""
    return Core(("vss",), rows // 2).draw([["vss"] * COLUMNS] * rows)


def write(library, path):
    path = Path(path)
    if not path.parent.is_dir():
        raise LayoutError(f"cannot write {path}: no folder {path.parent}")
    temporary = path.with_name(f".{path.name}.tmp")
    library.write_gds(str(temporary))
    os.replace(temporary, path)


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
