import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../../rules"))
import sg13g2  # noqa: E402


class Case:
    def __init__(self, name, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.cell = self.layout.create_cell(name)
        self.name = name

    def index(self, layer):
        """A layer of the table by name, or any layer as (number, datatype)."""
        return self.layout.layer(*(sg13g2.LAYERS[layer] if isinstance(layer, str) else layer))

    def box(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.cell).shapes(self.index(layer)).insert(db.Box(x0, y0, x1, y1))

    def polygon(self, layer, points, cell=None):
        (cell or self.cell).shapes(self.index(layer)).insert(db.Polygon([db.Point(x, y) for x, y in points]))

    def tie(self, x0, y0, x1, y1, contact=True):
        self.box("Activ", x0, y0, x1, y1)
        self.box("pSD", x0 - 100, y0 - 100, x1 + 100, y1 + 100)
        if contact:
            xc, yc = (x0 + x1) // 2, (y0 + y1) // 2
            self.box("Cont", xc - 80, yc - 80, xc + 80, yc + 80)
            self.box("Metal1", xc - 150, yc - 150, xc + 150, yc + 150)

    def nplus(self, x0, y0, x1, y1):
        self.box("Activ", x0, y0, x1, y1)

    def devices(self):
        """A tie and an N+ area 2 um from it, far below the metal of a spacing case."""
        self.tie(0, -20000, 1000, -19000)
        self.nplus(2000, -20000, 3000, -19000)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


# LU.b

def latchup(folder):
    limit = sg13g2.LU_B
    for name, reach in (("lu_under", limit - 5), ("lu_over", limit + 5)):
        case = Case(name)
        case.tie(0, 0, 1000, 1000)
        case.nplus(2000, 0, 1000 + reach, 1000)
        case.write(folder)

    # two N+ areas past the rule, 23 um and 21 um from the tie between them, drawn in both orders
    for name, order in (("lu_two_worse_first", (23000, 21000)), ("lu_two_worse_last", (21000, 23000))):
        case = Case(name)
        case.tie(0, 0, 1000, 1000)
        left, right = order
        case.nplus(-left, 0, -1000, 1000)
        case.nplus(2000, 0, 1000 + right, 1000)
        case.write(folder)

    # farthest point inside the strip, between two ties (worked in tests/rules.rs)
    case = Case("lu_between_ties")
    case.tie(-3000, 0, -2000, 1000)
    case.tie(30000, 4000, 31000, 5000)
    case.nplus(0, 0, 28000, 1000)
    case.write(folder)

    # the near tie has no contact, so the far one counts
    case = Case("lu_uncontacted_tie")
    case.tie(0, 0, 1000, 1000, contact=False)
    case.tie(-30000, 0, -29000, 1000)
    case.nplus(2000, 0, 3000, 1000)
    case.write(folder)

    # an NWell tie 40 um away is inside a well and does not count
    case = Case("lu_nwell_tie")
    case.tie(0, 0, 1000, 1000)
    case.nplus(2000, 0, 3000, 1000)
    case.box("NWell", 40000, -1000, 43000, 2000)
    case.nplus(41000, 0, 42000, 1000)
    case.write(folder)

    # pSD Activ only inside NWell: no substrate tie at all
    case = Case("lu_no_tie")
    case.box("NWell", -3000, -1000, 1000, 2000)
    case.tie(-2000, 0, 0, 1000)
    case.nplus(2000, 0, 3000, 1000)
    case.write(folder)

    # a Cont that only touches the tie from the N+ side does not tie it
    case = Case("lu_contact_touching")
    case.box("Activ", 0, 0, 10000, 1000)
    case.box("pSD", -100, -100, 1000, 1100)
    case.box("Cont", 1000, 420, 1160, 580)
    case.box("Metal1", 950, 350, 1250, 650)
    case.write(folder)

    # N+ in a subcell placed three times, the last 22 um from the tie
    case = Case("lu_array")
    device = case.layout.create_cell("device")
    case.nplus(0, 0, 1000, 1000)
    case.box("Activ", 0, 0, 1000, 1000, cell=device)
    case.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(2000, 0)), db.Vector(9000, 0), db.Vector(0, 0), 3, 1))
    case.tie(-2000, 0, -1000, 1000)
    case.write(folder)

    # Activ under nSD:block is no N+ Activ: 31 um from the tie, but blocked
    case = Case("lu_nsd_block")
    case.tie(0, 0, 1000, 1000)
    case.nplus(2000, 0, 3000, 1000)
    case.box("Activ", 31000, 0, 32000, 1000)
    case.box("nSD:block", 30800, -200, 32200, 1200)
    case.write(folder)

    # one Activ strip to 31 um, blocked from 5 nm either side of the limit on
    for name, start in (("lu_nsd_block_under", 1000 + limit - 5), ("lu_nsd_block_over", 1000 + limit + 5)):
        case = Case(name)
        case.tie(0, 0, 1000, 1000)
        case.nplus(2000, 0, 32000, 1000)
        case.box("nSD:block", start, -200, 32200, 1200)
        case.write(folder)

    # a tie butted to N+ Activ, its only Cont on the N+ side, 0.2 um from the pSD edge
    for name, inside in (("lu_butted_tie", False), ("lu_butted_tie_contacted", True)):
        case = Case(name)
        case.box("Activ", 0, 0, 10000, 1000)
        case.box("pSD", -100, -100, 1000, 1100)
        case.box("Cont", 1200, 420, 1360, 580)
        case.box("Metal1", 1150, 350, 1410, 650)
        if inside:
            case.box("Cont", 420, 420, 580, 580)
            case.box("Metal1", 350, 350, 650, 650)
        case.write(folder)

    # N+ Activ alone: no pSD, Cont or Metal1 in the cell
    case = Case("lu_nplus_only")
    case.nplus(0, 0, 1000, 1000)
    case.write(folder)

    case = Case("lu_not_manhattan")
    case.tie(0, 0, 1000, 1000)
    case.polygon("Activ", [(2000, 0), (3000, 0), (4000, 1000), (2000, 1000)])
    case.write(folder)


# WIDE-LINE SPACING

def spacing(folder):
    for rule, layer, width, run, limit in sg13g2.SPACINGS:
        stem = rule.lower().replace(".", "_")
        wide = 2 * width
        length = 2 * run + 2000
        cases = {
            "space_under": (wide, limit - 5, run + 1000),
            "space_over": (wide, limit + 5, run + 1000),
            "width_under": (width - 5, limit - 5, run + 1000),
            "width_over": (width + 5, limit - 5, run + 1000),
            "run_under": (wide, limit - 5, run - 5),
            "run_over": (wide, limit - 5, run + 5),
            "both_wide": (wide, limit - 5, run + 1000),
        }
        for suffix, (line_width, space, facing) in cases.items():
            case = Case(f"{stem}_{suffix}")
            case.devices()
            case.box(layer, 0, 0, line_width, length)
            neighbour = wide if suffix == "both_wide" else max(width // 2, 200)
            case.box(layer, line_width + space, 1000, line_width + space + neighbour, 1000 + facing)
            if layer != "Metal1":
                case.box("Metal1", 0, -10000, 500, -9500)
            case.write(folder)

    # two spaces past M1.e, 0.200 and 0.210 um, in both orders
    for name, spaces in (("m1_e_two_worse_first", (200, 210)), ("m1_e_two_worse_last", (210, 200))):
        case = Case(name)
        case.devices()
        case.box("Metal1", 0, 0, 1000, 5000)
        case.box("Metal1", 1000 + spaces[0], 1000, 1500 + spaces[0], 3000)
        case.box("Metal1", -500 - spaces[1], 1000, -spaces[1], 3000)
        case.write(folder)

    # a notch inside one wide line
    case = Case("m2_e_notch")
    case.devices()
    case.polygon("Metal2", [(0, 0), (3000, 0), (3000, 5000), (1235, 5000), (1235, 1000), (1000, 1000), (1000, 5000), (0, 5000)])
    case.box("Metal1", 0, -10000, 500, -9500)
    case.write(folder)

    # a 5 nm jog in the wide line's edge halfway along a 1.6 um run, spaces 0.210 and 0.205 um
    case = Case("m1_e_jog")
    case.devices()
    case.polygon("Metal1", [(0, 0), (500, 0), (500, 2000), (505, 2000), (505, 5000), (0, 5000)])
    case.box("Metal1", 710, 1200, 910, 2800)
    case.write(folder)

    # the same jog in the narrow neighbour
    case = Case("m1_e_jog_neighbour")
    case.devices()
    case.box("Metal1", 0, 0, 500, 5000)
    case.polygon("Metal1", [(710, 1200), (910, 1200), (910, 2800), (705, 2800), (705, 2000), (710, 2000)])
    case.write(folder)

    # a bump 5 nm high and 0.1 um long in the middle of the wide line's edge
    case = Case("m1_e_bump")
    case.devices()
    case.polygon("Metal1", [(0, 0), (500, 0), (500, 1950), (505, 1950), (505, 2050), (500, 2050), (500, 5000), (0, 5000)])
    case.box("Metal1", 710, 1200, 910, 2800)
    case.write(folder)

    # a 0.5 um line narrowing to 0.2 um, flush on the neighbour's side: the wide part faces the
    # neighbour over 0.9 um, and over 1.005 um in the second case
    for name, length in (("m1_e_narrow_continuation", 900), ("m1_e_narrow_continuation_over", 1005)):
        case = Case(name)
        case.devices()
        case.polygon("Metal1", [(0, 0), (500, 0), (500, 3000), (300, 3000), (300, length), (0, length)])
        case.box("Metal1", 710, 0, 910, 3000)
        case.write(folder)

    # TopMetal2 6 um wide for 48 um (50.005 um in the second case), then 4 um wide, and a
    # neighbour 3 um away along both
    for name, length in (("tm2_narrow_continuation", 48000), ("tm2_narrow_continuation_over", 50005)):
        case = Case(name)
        case.devices()
        case.box("Metal1", 0, -10000, 500, -9500)
        case.polygon("TopMetal2", [(0, 0), (6000, 0), (6000, 100000), (2000, 100000), (2000, length), (0, length)])
        case.box("TopMetal2", 9000, 0, 11000, 100000)
        case.write(folder)

    # a neighbour at 0.215 um for 0.6 um (1.005 um in the second case), then at 0.25 um for 0.6 um
    for name, near in (("m1_e_step", 600), ("m1_e_step_over", 1005)):
        case = Case(name)
        case.devices()
        case.box("Metal1", 0, 0, 500, 5000)
        top = 1000 + near + 600
        case.polygon("Metal1", [(715, 1000), (915, 1000), (915, top), (750, top), (750, 1000 + near), (715, 1000 + near)])
        case.write(folder)

    # 20 x 20 squares of 0.4 um, 0.22 um apart, three of the first column joined into a 1.64 um
    # bar, and a 1 um bus along that column at 0.225 um, then at 0.215 um
    for name, space in (("m1_e_array_pass", 225), ("m1_e_array_break", 215)):
        case = Case(name)
        case.devices()
        for column in range(20):
            for row in range(20):
                if column == 0 and row in (1, 2):
                    continue
                top = 3 * 620 - 220 if column == 0 and row == 0 else row * 620 + 400
                case.box("Metal1", column * 620, row * 620, column * 620 + 400, top)
        case.box("Metal1", -space - 1000, -1000, -space, 20 * 620 + 1000)
        case.write(folder)

    # Metal2 alone, and a real M2.e break
    case = Case("m2_e_metal_only")
    case.box("Metal2", 0, 0, 780, 5000)
    case.box("Metal2", 1015, 1000, 1215, 3000)
    case.write(folder)

    # at a grid of 0.5 nm, a space of 219.5 nm
    case = Case("m1_e_half_nm", dbu=0.0005)
    case.tie(0, -40000, 2000, -38000)
    case.nplus(4000, -40000, 6000, -38000)
    case.box("Metal1", 0, 0, 1000, 10000)
    case.box("Metal1", 1439, 2000, 1839, 6000)
    case.write(folder)

    # a 45 degree Metal1 line, narrow, beside nothing
    case = Case("m1_diagonal")
    case.devices()
    case.polygon("Metal1", [(0, 0), (180, 0), (2180, 2000), (2000, 2000)])
    case.write(folder)

    # the space beside a 0.5 um line worked by hand in tests/rules.rs
    case = Case("m1_e_hand")
    case.devices()
    case.box("Metal1", 0, 0, 500, 5000)
    case.box("Metal1", 725, 1000, 925, 3000)
    case.write(folder)


# FILES THAT CANNOT BE MEASURED

def broken(folder):
    case = Case("no_activ")
    case.box("Metal1", 0, 0, 500, 500)
    case.box("pSD", 0, 0, 500, 500)
    case.box("Cont", 0, 0, 160, 160)
    case.write(folder)

    case = Case("truncated")
    case.devices()
    case.write(folder)
    path = os.path.join(folder, "truncated.gds")
    with open(path, "rb") as whole:
        data = whole.read()
    with open(path, "wb") as half:
        half.write(data[: len(data) // 2])

    # a top cell that places a cell whose definition was cut out of the stream
    case = Case("ghost")
    device = case.layout.create_cell("device")
    case.box("Activ", 2000, 0, 40000, 1000, cell=device)
    case.cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    case.tie(0, 0, 1000, 1000)
    case.write(folder)
    path = os.path.join(folder, "ghost.gds")
    with open(path, "rb") as whole:
        data = whole.read()
    start, end = structure(data, "device")
    with open(path, "wb") as cut:
        cut.write(data[:start] + data[end:])

    # a good cell and a stray top cell with a 45 degree Metal1 shape, which cannot be measured
    case = Case("stray")
    case.tie(0, 0, 1000, 1000)
    case.nplus(2000, 0, 3000, 1000)
    stray = case.layout.create_cell("stray_via")
    case.box("Metal1", 0, 0, 500, 500, cell=stray)
    case.polygon("Metal1", [(0, 1000), (180, 1000), (2180, 3000), (2000, 3000)], cell=stray)
    case.write(folder)

    # CELLS THAT ARE MEASURED IN PART OR HOLD NOTHING

    case = Case("empty")
    case.write(folder)

    # an octagonal TopMetal2 pad stops TM2.bR alone
    case = Case("tm2_octagon")
    case.tie(0, 0, 1000, 1000)
    case.nplus(2000, 0, 3000, 1000)
    case.polygon("TopMetal2", [(10000, 0), (20000, 0), (25000, 5000), (25000, 15000), (20000, 20000), (10000, 20000), (5000, 15000), (5000, 5000)])
    case.write(folder)

    # a 45 degree GatPoly shape, on a layer that no rule reads
    case = Case("gatpoly_diagonal")
    case.tie(0, 0, 1000, 1000)
    case.nplus(2000, 0, 3000, 1000)
    case.polygon((5, 0), [(2000, 2000), (2180, 2000), (4180, 4000), (4000, 4000)])
    case.write(folder)

    with open(os.path.join(folder, "garbled.gds"), "wb") as garbled:
        garbled.write(b"HEADER 600\nBGNLIB this is text, not a stream\n" * 20)


def structure(data, name):
    """The byte range of one structure, BGNSTR to ENDSTR, in a GDS stream."""
    position, start = 0, None
    while position < len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        kind = data[position + 2]
        if kind == 0x05:
            begin = position
        elif kind == 0x06 and data[position + 4:position + length].rstrip(b"\0").decode() == name:
            start = begin
        elif kind == 0x07 and start is not None:
            return start, position + length
        position += length
    raise ValueError(f"no structure {name}")


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    latchup(folder)
    spacing(folder)
    broken(folder)


if __name__ == "__main__":
    main()
