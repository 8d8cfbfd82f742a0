import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../../rules"))
import sg13g2  # noqa: E402


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*sg13g2.LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(x0, y0, x1, y1))

    def polygon(self, layer, points):
        index = self.layout.layer(*sg13g2.LAYERS[layer])
        self.cell.shapes(index).insert(db.Polygon([db.Point(x, y) for x, y in points]))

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

    with open(os.path.join(folder, "garbled.gds"), "wb") as garbled:
        garbled.write(b"HEADER 600\nBGNLIB this is text, not a stream\n" * 20)


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    latchup(folder)
    spacing(folder)
    broken(folder)


if __name__ == "__main__":
    main()
