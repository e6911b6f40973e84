# Spiral DC resistance from drawn squares

import argparse
import math
import os
import re
import sys

import klayout.db as db

# sky130A GDS layers
LAYERS = {
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "marker": (72, 13),
}

# A 90 degree corner square of a track carries 0.56 squares, the usual
# figure for a bend of one width.
CORNER_SQUARES = 0.56

# Kit files, under $PDK_ROOT/sky130A
RESCAP = "libs.tech/combined/rescap/res_typical__cap_typical.spice"
NOMINAL = "libs.tech/combined/continuous/parameters_res_nom.spice"
NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_HEADER = b"\x1f\x8b"


class CannotCount(Exception):
    pass


def read_sheets():
    # Read rm5 and rm4 of the typical corner and the via4 resistance of one cut
    # The via figure is the continuous model's sw_rcvia4, the higher of the
    # kit's two via4 values, which DECOR's model takes too.
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise CannotCount("PDK_ROOT is not set")
    sheets = {}
    for key, relative, pattern in (
        ("rm5", RESCAP, r"^\+?\s*rm5\s*=\s*" + NUMBER),
        ("rm4", RESCAP, r"^\+?\s*rm4\s*=\s*" + NUMBER),
        ("via4", NOMINAL, r"^\.param\s+sw_rcvia4\s*=\s*\{\s*" + NUMBER),
    ):
        path = os.path.join(root, "sky130A", relative)
        try:
            with open(path) as stream:
                text = stream.read()
        except OSError as error:
            raise CannotCount("cannot read the kit file %s: %s" % (path, error.strerror))
        found = re.search(pattern, text, re.MULTILINE)
        if not found or float(found.group(1)) <= 0:
            raise CannotCount("no positive %s in %s" % (key, path))
        sheets[key] = float(found.group(1))
    return sheets


def read_layout(path, top_name):
    # Refuse a missing file or one that is not a GDS stream
    # KLayout picks a reader by content and would take other formats.
    if not os.path.isfile(path):
        raise CannotCount("GDS not found: %s" % path)
    with open(path, "rb") as stream:
        head = stream.read(4)
    if not (head == GDS_HEADER or head.startswith(GZIP_HEADER)):
        raise CannotCount("not a GDS stream: %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotCount("cannot read %s: %s" % (path, str(error).splitlines()[0]))

    # Pick the top cell
    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise CannotCount("no cell named %s in %s" % (top_name, path))
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(sorted(cell.name for cell in tops)) or "none"
        raise CannotCount("%d top cells (%s), choose one with --top" % (len(tops), names))
    return layout, tops[0]


def region(layout, top, name):
    # Flatten one layer of the top cell, merged
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


class Track:
    # A Manhattan track of one width, cut into bars and corner squares

    def __init__(self, polygon, units):
        self.polygon = polygon
        self.units = units
        if polygon.holes():
            raise CannotCount("the trace at %s has a hole" % units.box(polygon.bbox()))
        points = list(polygon.each_point_hull())
        for index, point in enumerate(points):
            following = points[(index + 1) % len(points)]
            if point.x != following.x and point.y != following.y:
                raise CannotCount("the trace has an edge that is not at 90 degrees, at %s" % units.point(point))

        # Find the width from the area and the perimeter
        # A track of width w with square corners has area w L and perimeter
        # 2 L + 2 w, where L is the length of its centre line.
        area = polygon.area()
        perimeter = polygon.perimeter()
        discriminant = perimeter * perimeter / 16.0 - area
        if discriminant < 0:
            raise CannotCount("the trace at %s is not a track of one width" % units.box(polygon.bbox()))
        self.width = int(round(perimeter / 4.0 - math.sqrt(discriminant)))
        if self.width <= 0:
            raise CannotCount("the trace at %s has no width" % units.box(polygon.bbox()))
        self.corners = self._corners(points)
        self.bars = self._bars()
        self.ends = self._ends()

    def _corners(self, points):
        # Pair each inner vertex with the outer vertex one width away diagonally
        area_sign = 1 if self._signed_area(points) > 0 else -1
        convex, concave = [], []
        for index, point in enumerate(points):
            before = points[index - 1]
            after = points[(index + 1) % len(points)]
            cross = (point.x - before.x) * (after.y - point.y) - (point.y - before.y) * (after.x - point.x)
            if cross == 0:
                continue
            (convex if cross * area_sign > 0 else concave).append(point)
        outer = set((point.x, point.y) for point in convex)
        whole = db.Region(self.polygon)
        width = self.width
        corners = []
        for point in concave:
            found = []
            for dx in (width, -width):
                for dy in (width, -width):
                    if (point.x + dx, point.y + dy) in outer:
                        square = db.Box(point.x, point.y, point.x + dx, point.y + dy)
                        if (db.Region(square) - whole).is_empty():
                            found.append(square)
            if len(found) != 1:
                raise CannotCount("the trace is not a track of one width: %d corner squares at %s"
                                  % (len(found), self.units.point(point)))
            corners.append(found[0])
        return corners

    @staticmethod
    def _signed_area(points):
        total = 0
        for index, point in enumerate(points):
            following = points[(index + 1) % len(points)]
            total += point.x * following.y - following.x * point.y
        return total

    def _bars(self):
        # Cut the corner squares out and keep the straight bars
        # Bars meet only at the corners of a square, and min_coherence keeps
        # such kissing bars apart where KLayout would otherwise join them.
        squares = db.Region()
        for square in self.corners:
            squares.insert(square)
        rest = db.Region(self.polygon) - squares
        bars = []
        for polygon in rest.merged(True, 0).each():
            if not polygon.is_box():
                raise CannotCount("the trace at %s branches or changes width" % self.units.box(polygon.bbox()))
            box = polygon.bbox()
            touching = [square for square in self.corners if self._shares_edge(box, square)]
            if len(touching) > 2:
                raise CannotCount("the trace branches at %s" % self.units.box(box))
            horizontal = self._runs_horizontally(box, touching)
            across = box.height() if horizontal else box.width()
            if across != self.width:
                raise CannotCount("the trace is %s wide at %s and %s elsewhere"
                                  % (self.units.length(across), self.units.box(box), self.units.length(self.width)))
            bars.append((box, horizontal, touching))
        return bars

    def _runs_horizontally(self, box, touching):
        if touching:
            square = touching[0]
            return square.right == box.left or square.left == box.right
        return box.width() >= box.height()

    @staticmethod
    def _shares_edge(a, b):
        if a.right == b.left or a.left == b.right:
            return min(a.top, b.top) - max(a.bottom, b.bottom) > 0
        if a.top == b.bottom or a.bottom == b.top:
            return min(a.right, b.right) - max(a.left, b.left) > 0
        return False

    def _ends(self):
        # Take the square at each free end of a bar, with its outward direction
        ends = []
        width = self.width
        for box, horizontal, touching in self.bars:
            if horizontal:
                sides = [(box.left, -1), (box.right, 1)]
            else:
                sides = [(box.bottom, -1), (box.top, 1)]
            for edge, sense in sides:
                if any(self._corner_at(square, horizontal, edge, sense) for square in touching):
                    continue
                if horizontal:
                    square = db.Box(edge - width, box.bottom, edge, box.top) if sense > 0 else \
                        db.Box(edge, box.bottom, edge + width, box.top)
                    direction = (sense, 0)
                else:
                    square = db.Box(box.left, edge - width, box.right, edge) if sense > 0 else \
                        db.Box(box.left, edge, box.right, edge + width)
                    direction = (0, sense)
                ends.append((square, direction))
        if len(ends) != 2:
            raise CannotCount("the trace has %d ends, not 2" % len(ends))
        return ends

    @staticmethod
    def _corner_at(square, horizontal, edge, sense):
        if horizontal:
            return (square.left if sense > 0 else square.right) == edge
        return (square.bottom if sense > 0 else square.top) == edge


class Units:
    def __init__(self, dbu):
        self.dbu = dbu

    def um(self, value):
        return value * self.dbu

    def length(self, value):
        return "%.3f um" % (value * self.dbu)

    def point(self, point):
        return "(%.3f, %.3f) um" % (point.x * self.dbu, point.y * self.dbu)

    def box(self, box):
        return "(%.3f, %.3f)-(%.3f, %.3f) um" % (box.left * self.dbu, box.bottom * self.dbu,
                                                  box.right * self.dbu, box.top * self.dbu)


def find_underpass(track, end, met4, via4, extent):
    # Follow met4 straight on from a via landing at the trace's end
    # Returns the underpass box and its far landing, or None when no met4
    # runs on past the end.
    square, (dx, dy) = end
    if via4.interacting(db.Region(square)).is_empty():
        return None
    if dx > 0:
        strip = db.Box(square.left, square.bottom, extent.right, square.top)
    elif dx < 0:
        strip = db.Box(extent.left, square.bottom, square.right, square.top)
    elif dy > 0:
        strip = db.Box(square.left, square.bottom, square.right, extent.top)
    else:
        strip = db.Box(square.left, extent.bottom, square.right, square.top)
    pieces = (met4 & db.Region(strip)).merged().interacting(db.Region(square))
    if pieces.count() != 1:
        return None
    polygon = next(pieces.each())
    box = polygon.bbox()
    run = box.width() if dx else box.height()
    if run <= track.width:
        return None
    if not polygon.is_box() or (box.height() if dx else box.width()) != track.width:
        raise CannotCount("the met4 that leaves the trace's end at %s is not a bar as wide as the track"
                          % track.units.box(square))
    width = track.width
    if dx > 0:
        far = db.Box(box.right - width, box.bottom, box.right, box.top)
    elif dx < 0:
        far = db.Box(box.left, box.bottom, box.left + width, box.top)
    elif dy > 0:
        far = db.Box(box.left, box.top - width, box.right, box.top)
    else:
        far = db.Box(box.left, box.bottom, box.right, box.bottom + width)
    return box, far


def half_square(square, direction):
    # Outer half of an end square, the part that the count leaves out
    dx, dy = direction
    if dx > 0:
        return db.Box(square.center().x, square.bottom, square.right, square.top)
    if dx < 0:
        return db.Box(square.left, square.bottom, square.center().x, square.top)
    if dy > 0:
        return db.Box(square.left, square.center().y, square.right, square.top)
    return db.Box(square.left, square.bottom, square.right, square.center().y)


def plural(number, noun):
    return "%d %s%s" % (number, noun, "" if number == 1 else "s")


def cuts_in(via4, square):
    # Count the via4 cuts whose centre lies in a landing
    return sum(1 for polygon in via4.each() if square.contains(polygon.bbox().center()))


def count(layout, top, sheets):
    units = Units(layout.dbu)
    met5 = region(layout, top, "met5")
    marker = region(layout, top, "marker")
    met4 = region(layout, top, "met4")
    via4 = region(layout, top, "via4")

    # Take the largest met5 polygon, with the marker in it, as the trace
    conductor = (met5 + marker).merged()
    if conductor.is_empty():
        raise CannotCount("no met5 in %s" % top.name)
    polygons = sorted(conductor.each(), key=lambda polygon: polygon.area(), reverse=True)
    trace = polygons[0]
    whole = db.Region(trace)
    if not (marker - whole).is_empty():
        raise CannotCount("a met5 marker lies off the trace")
    track = Track(trace, units)
    width = track.width
    print("spiral_squares: trace %s wide, %s, %s"
          % (units.length(width), plural(len(track.corners), "corner"), plural(marker.count(), "marker")))

    # Find the underpass at one end of the trace
    extent = conductor.bbox() + met4.bbox()
    found = []
    for end in track.ends:
        underpass = find_underpass(track, end, met4, via4, extent)
        if underpass:
            found.append((end, underpass))
    if len(found) > 1:
        raise CannotCount("met4 runs on from both ends of the trace")
    pads = []
    excluded = db.Region()
    crossing = db.Region()
    underpass_squares = 0.0
    via_cuts = []
    if found:
        (square, direction), (bar, far) = found[0]
        pads = [polygon for polygon in polygons[1:] if db.Region(polygon).interacting(db.Region(far)).count()]
        if not pads or via4.interacting(db.Region(far)).is_empty():
            raise CannotCount("the underpass ends at %s without a via4 landing under met5" % units.box(far))
        run = bar.width() if direction[0] else bar.height()
        underpass_squares = (run - width) / float(width)
        excluded = db.Region(half_square(square, direction))
        crossing = db.Region(bar) - db.Region(square)
        via_cuts = [cuts_in(via4, square), cuts_in(via4, far)]
        if min(via_cuts) == 0:
            raise CannotCount("a via4 landing of the underpass holds no whole cut")
        print("spiral_squares: underpass from %s to %s, %d and %d via4 cuts at its landings"
              % (units.box(square), units.box(far), via_cuts[0], via_cuts[1]))
    else:
        print("spiral_squares: no underpass, both ends of the trace count whole")

    # Refuse met5 that the count cannot place
    for polygon in polygons[1:]:
        if not any(polygon == pad for pad in pads):
            raise CannotCount("met5 at %s is neither the trace nor the underpass's landing"
                              % units.box(polygon.bbox()))

    # Keep the met4 under the trace that is joined to it by via4
    under = (met4 & whole) - crossing
    strap = db.Region()
    loose = 0
    for polygon in under.merged().each():
        if via4.interacting(db.Region(polygon)).is_empty():
            loose += polygon.area()
        else:
            strap.insert(polygon)
    strap.merge()
    if loose:
        print("spiral_squares: note: %.1f um2 of met4 under the trace has no via4 and is left out"
              % (loose * units.dbu * units.dbu))

    # Count the bars
    # A bar takes met5 alone where it has no strap and the two sheets in
    # parallel where it has one.
    rm5 = sheets["rm5"]
    rm4 = sheets["rm4"]
    parallel = rm5 * rm4 / (rm5 + rm4)
    squares = 0.0
    strapped_squares = 0.0
    resistance = 0.0
    for box, horizontal, touching in track.bars:
        counted = db.Region(box) - excluded
        length = counted.area() / float(width)
        covered = strap & counted
        for polygon in covered.each():
            piece = polygon.bbox()
            if not polygon.is_box() or (piece.height() if horizontal else piece.width()) != width:
                raise CannotCount("the met4 under the trace at %s is narrower than the track" % units.box(piece))
        strapped = covered.area() / float(width)
        squares += length / width
        strapped_squares += strapped / width
        resistance += rm5 * (length - strapped) / width + parallel * strapped / width

    # Count the corners
    for square in track.corners:
        fraction = (strap & db.Region(square)).area() / float(square.area())
        squares += CORNER_SQUARES
        strapped_squares += CORNER_SQUARES * fraction
        resistance += CORNER_SQUARES / (1.0 / rm5 + fraction / rm4)

    print("spiral_squares: trace %.3f squares with each corner at %.2f, %.3f of them strapped"
          % (squares, CORNER_SQUARES, strapped_squares))
    print("spiral_squares: trace %.4f ohm" % resistance)
    underpass = underpass_squares * rm4
    vias = sum(sheets["via4"] / cuts for cuts in via_cuts)
    print("spiral_squares: underpass %.3f squares of met4, %.4f ohm" % (underpass_squares, underpass))
    print("spiral_squares: via4 landings %.4f ohm" % vias)
    return resistance + underpass + vias


def main(argv):
    parser = argparse.ArgumentParser(description="Count the squares of a met5 spiral in a sky130A GDS and give its DC resistance at 30 C.")
    parser.add_argument("gds")
    parser.add_argument("--top", default=None)
    args = parser.parse_args(argv)
    print("spiral_squares: reading %s" % args.gds)
    try:
        sheets = read_sheets()
        print("spiral_squares: kit sheets at 30 C, rm5 %.1f mohm/sq, rm4 %.1f mohm/sq, via4 %.2f ohm a cut"
              % (sheets["rm5"] * 1e3, sheets["rm4"] * 1e3, sheets["via4"]))
        layout, top = read_layout(args.gds, args.top)
        print("spiral_squares: top cell %s, database unit %g um" % (top.name, layout.dbu))
        total = count(layout, top, sheets)
    except CannotCount as error:
        print("spiral_squares: cannot count: %s" % error)
        print("spiral_squares: FAIL")
        return 2
    except Exception as error:
        # A crash is reported and never gives a figure
        print("spiral_squares: cannot count: %s: %s" % (type(error).__name__, error))
        print("spiral_squares: FAIL")
        return 2
    print("spiral_squares: r_dc_30c_ohm = %.4f" % total)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
