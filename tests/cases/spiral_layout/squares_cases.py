# Spiral square-count test layouts

import os
import sys

import klayout.db as db

LAYERS = {
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "marker": (72, 13),
}

# via4 cuts of 0.8 um at a 1.6 um pitch, starting 0.6 um inside a landing
CUT = 0.8
PITCH = 1.6
CUT_INSET = 0.6

# Every track is 10 um wide
WIDTH = 10.0


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, x1, y1, x2, y2):
        # Fill a box with via4 cuts
        x = x1 + CUT_INSET
        while x + CUT <= x2 - CUT_INSET + 1e-9:
            y = y1 + CUT_INSET
            while y + CUT <= y2 - CUT_INSET + 1e-9:
                self.box("via4", x, y, x + CUT, y + CUT)
                y += PITCH
            x += PITCH

    def write(self, folder):
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        print("squares_cases: wrote %s" % path)


def build_cases():
    cases = []

    # A straight bar of 10 squares
    case = Case("bar")
    case.box("met5", 0, 0, 100, WIDTH)
    cases.append(case)

    # An L with one corner, 4 and 5 squares of bar around a 0.56 corner
    case = Case("l_corner")
    case.box("met5", 0, 0, 50, WIDTH)
    case.box("met5", 40, 0, 50, 60)
    cases.append(case)

    # A bar with met4 strapped under its middle 60 um
    case = Case("strapped_bar")
    case.box("met5", 0, 0, 100, WIDTH)
    case.box("met4", 20, 0, 80, WIDTH)
    case.cuts(20, 0, 80, WIDTH)
    cases.append(case)

    # The same bar with met4 under its middle but no via4
    case = Case("loose_strap")
    case.box("met5", 0, 0, 100, WIDTH)
    case.box("met4", 20, 0, 80, WIDTH)
    cases.append(case)

    # A bar cut by a marker, which counts as met5
    case = Case("marker_bar")
    case.box("met5", 0, 0, 45, WIDTH)
    case.box("marker", 45, 0, 55, WIDTH)
    case.box("met5", 55, 0, 100, WIDTH)
    cases.append(case)

    # A bar with a met4 underpass from its right end to a met5 pad
    case = Case("underpass_bar")
    case.box("met5", 0, 0, 100, WIDTH)
    case.box("met4", 90, 0, 150, WIDTH)
    case.box("met5", 140, 0, 150, WIDTH)
    case.cuts(90, 0, 100, WIDTH)
    case.cuts(140, 0, 150, WIDTH)
    cases.append(case)

    # An underpass that ends without a pad over its far landing
    case = Case("underpass_no_pad")
    case.box("met5", 0, 0, 100, WIDTH)
    case.box("met4", 90, 0, 150, WIDTH)
    case.cuts(90, 0, 100, WIDTH)
    cases.append(case)

    # A closed frame, which has a hole
    case = Case("frame")
    case.box("met5", 0, 0, 100, WIDTH)
    case.box("met5", 0, 90, 100, 100)
    case.box("met5", 0, 0, WIDTH, 100)
    case.box("met5", 90, 0, 100, 100)
    cases.append(case)

    # A T, which branches
    case = Case("branch")
    case.box("met5", 0, 0, 100, WIDTH)
    case.box("met5", 45, 0, 55, 50)
    cases.append(case)

    # A bar that widens halfway
    case = Case("width_step")
    case.box("met5", 0, 0, 50, WIDTH)
    case.box("met5", 50, 0, 100, 2 * WIDTH)
    cases.append(case)

    # A bar and a second piece of met5 beside it
    case = Case("stray_met5")
    case.box("met5", 0, 0, 100, WIDTH)
    case.box("met5", 0, 20, 10, 30)
    cases.append(case)

    # A bar and a marker away from it
    case = Case("marker_off")
    case.box("met5", 0, 0, 100, WIDTH)
    case.box("marker", 0, 20, 10, 30)
    cases.append(case)

    # A cell with met4 only
    case = Case("no_met5")
    case.box("met4", 0, 0, 100, WIDTH)
    cases.append(case)
    return cases


def main(argv):
    if len(argv) != 1:
        print("usage: squares_cases.py FOLDER")
        return 2
    folder = argv[0]
    os.makedirs(folder, exist_ok=True)

    # Write each layout
    for case in build_cases():
        case.write(folder)

    # Write a GDS cut off partway through
    with open(os.path.join(folder, "underpass_bar.gds"), "rb") as stream:
        whole = stream.read()
    path = os.path.join(folder, "truncated.gds")
    with open(path, "wb") as stream:
        stream.write(whole[:len(whole) // 2])
    print("squares_cases: wrote %s" % path)

    # Write a text file named as a GDS
    path = os.path.join(folder, "garbled.gds")
    with open(path, "w") as stream:
        stream.write("this is not a GDS stream\n")
    print("squares_cases: wrote %s" % path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
