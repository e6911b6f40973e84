# Layout structure checks

import argparse
import os
import sys

import klayout.db as db

# sky130A GDS layers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "met5": (72, 20),
    "met5 resistor": (72, 13),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
}

# Ring type for each gate type
RING_FOR_GATE = {"NMOS": "p-tap", "PMOS": "n-tap"}
OTHER_RING = {"p-tap": "n-tap", "n-tap": "p-tap"}
ARTICLE = {"p-tap": "a", "n-tap": "an"}

# Cells the block places by name
BANK_CELL = "lo4band_bank"
SPIRAL_CELL = "lo4band_spiral"

# Sides of the marker, in opposite pairs
OPPOSITE_SIDES = (("left", "right"), ("bottom", "top"))

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_HEADER = b"\x1f\x8b"


class CannotRun(Exception):
    pass


class Design:
    def __init__(self, path, top_name):
        self.path = path
        self.layout = db.Layout()
        self.top = None
        self.regions = {}
        self._read(top_name)

    def _read(self, top_name):
        # Refuse a missing file or one that is not a GDS stream
        # KLayout picks a reader by content and would take other formats, so check the header here.
        if not os.path.isfile(self.path):
            raise CannotRun("GDS not found: %s" % self.path)
        with open(self.path, "rb") as stream:
            head = stream.read(4)
        if not (head == GDS_HEADER or head.startswith(GZIP_HEADER)):
            raise CannotRun("not a GDS stream: %s" % self.path)
        try:
            self.layout.read(self.path)
        except RuntimeError as error:
            raise CannotRun("cannot read %s: %s" % (self.path, str(error).splitlines()[0]))

        # Pick the top cell
        tops = self.layout.top_cells()
        if top_name is not None:
            self.top = self.layout.cell(top_name)
            if self.top is None:
                raise CannotRun("no cell named %s in %s" % (top_name, self.path))
        elif len(tops) == 1:
            self.top = tops[0]
        elif not tops:
            raise CannotRun("no cell in %s" % self.path)
        else:
            names = " ".join(sorted(cell.name for cell in tops))
            raise CannotRun("%d top cells (%s), choose one with --top" % (len(tops), names))

    def region(self, name):
        # Flatten one layer of the top cell, merged
        if name not in self.regions:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def placements(self, name):
        # Give the top itself or each instance of the named cell below it
        if self.top.name == name:
            return [Placement(self, self.top, db.ICplxTrans())]
        cell = self.layout.cell(name)
        if cell is None:
            return []
        found = []
        walk = self.top.begin_instances_rec()
        walk.targets = [cell.cell_index()]
        while not walk.at_end():
            found.append(Placement(self, cell, walk.trans() * walk.inst_trans()))
            walk.next()
        return found

    def um(self, point):
        return "(%.3f, %.3f)" % (point.x * self.layout.dbu, point.y * self.layout.dbu)

    def box_um(self, box):
        return "%s-%s" % (self.um(box.p1), self.um(box.p2))

    def y_um(self, bottom, top):
        return "%.3f to %.3f" % (bottom * self.layout.dbu, top * self.layout.dbu)


class Placement:
    def __init__(self, design, cell, trans):
        self.design = design
        self.cell = cell
        self.trans = trans
        self.box = trans * cell.bbox()
        if cell is design.top:
            self.name = "top cell %s" % cell.name
        else:
            self.name = "%s at %s um" % (cell.name, design.um(trans.disp))

    def region(self, name):
        # Flatten one layer of this placement into top coordinates, merged
        layer, datatype = LAYERS[name]
        index = self.design.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).transformed(self.trans).merged()


class Ring:
    def __init__(self, design, kind, polygon):
        self.kind = kind
        self.polygon = polygon
        self.holes = hole_region(polygon)
        self.met1_holes = met1_loop_holes(design, polygon)

    def encloses(self, gate):
        return not db.Region(gate).inside(self.holes).is_empty()

    def ties(self, gate):
        return not db.Region(gate).inside(self.met1_holes).is_empty()


def count(number, noun, plural=None):
    if number == 1:
        return "%d %s" % (number, noun)
    return "%d %s" % (number, plural or noun + "s")


def hole_region(polygon):
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return hull - db.Region(polygon)


def met1_loop_holes(design, tap):
    # Keep the holes of the met1 that overlaps this tap
    holes = db.Region()
    for polygon in design.region("met1").overlapping(db.Region(tap)).each():
        if polygon.holes() > 0:
            holes += hole_region(polygon)
    return holes


def mos_gates(design):
    gates = design.region("poly") & design.region("diff")
    nwell = design.region("nwell")
    return {"NMOS": gates - nwell, "PMOS": gates & nwell}


def tap_shapes(design):
    tap = design.region("tap")
    nwell = design.region("nwell")
    return {
        "p-tap": ((tap & design.region("psdm")) - nwell).merged(),
        "n-tap": (tap & design.region("nsdm") & nwell).merged(),
    }


def check_guard_rings(design):
    problems = []

    # Find the gates
    gates = mos_gates(design)
    print("structure: %s, %s" % (count(gates["NMOS"].count(), "NMOS gate"), count(gates["PMOS"].count(), "PMOS gate")))
    if gates["NMOS"].is_empty() and gates["PMOS"].is_empty():
        problems.append("no MOS gate in cell %s, nothing to judge" % design.top.name)
        return problems

    # Find the closed rings
    rings = {}
    for kind, shapes in tap_shapes(design).items():
        rings[kind] = [Ring(design, kind, polygon) for polygon in shapes.each() if polygon.holes() > 0]
        open_count = shapes.count() - len(rings[kind])
        print("structure: %s, %s without a hole"
              % (count(len(rings[kind]), "closed %s ring" % kind), count(open_count, "%s shape" % kind)))

    # Report each ring with the gates it encloses
    for gate_type, kind in RING_FOR_GATE.items():
        for ring in rings[kind]:
            inside = [gate for gate in gates[gate_type].each() if ring.encloses(gate)]
            tied = [gate for gate in inside if ring.ties(gate)]
            print("structure: %s ring %s um, %s inside, %d of them inside its met1 loop"
                  % (kind, design.box_um(ring.polygon.bbox()), count(len(inside), "%s gate" % gate_type), len(tied)))

    # Name each gate that is not ringed and tied
    for gate_type, kind in RING_FOR_GATE.items():
        other = OTHER_RING[kind]
        for gate in gates[gate_type].each():
            where = design.um(gate.bbox().center())
            own = [ring for ring in rings[kind] if ring.encloses(gate)]
            if not own:
                note = ""
                if any(ring.encloses(gate) for ring in rings[other]):
                    note = ", only %s %s ring encloses it" % (ARTICLE[other], other)
                problems.append("%s gate at %s um has no closed %s ring%s" % (gate_type, where, kind, note))
            elif not any(ring.ties(gate) for ring in own):
                problems.append("%s gate at %s um has no closed met1 loop on its %s ring" % (gate_type, where, kind))
    return problems


class PlateNets:
    # Extract the nets of met3, via3, met4 and capm over the flattened top
    def __init__(self, design):
        capm = design.region("capm")
        via3 = design.region("via3")

        # Split via3 by what it lands on
        # A via3 over capm lands on the top plate, and one that only partly covers capm lands on both plates.
        self.layers = {
            "met3": design.region("met3").dup(),
            "met4": design.region("met4").dup(),
            "capm": capm.dup(),
            "via3_plate": via3.overlapping(capm),
            "via3_met3": via3.not_inside(capm),
        }
        self.extractor = db.LayoutToNetlist(design.top.name, design.layout.dbu)
        for name, region in self.layers.items():
            self.extractor.register(region, name)

        # Connect the stack
        for name in ("met3", "met4", "capm"):
            self.extractor.connect(self.layers[name])
        for lower, via, upper in (("met3", "via3_met3", "met4"), ("capm", "via3_plate", "met4")):
            self.extractor.connect(self.layers[lower], self.layers[via])
            self.extractor.connect(self.layers[via], self.layers[upper])
        self.extractor.extract_netlist()

    def net(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], point)
        if net is None:
            raise CannotRun("no %s net found at point %d, %d (database units)" % (layer, point.x, point.y))
        return net.cluster_id


class Unit:
    def __init__(self, design, nets, polygon):
        self.box = polygon.bbox()
        self.where = design.um(self.box.center())
        point = inner_point(db.Region(polygon) & design.region("met3"))
        self.dummy = nets.net("capm", point) == nets.net("met3", point)


def inner_point(region):
    # Average the corners of a convex piece of the first polygon
    piece = next(region.each()).decompose_convex()[0]
    corners = list(piece.each_point())
    return db.Point(sum(corner.x for corner in corners) // len(corners),
                    sum(corner.y for corner in corners) // len(corners))


def rows_of(units):
    # Join units whose y extents overlap, walking up from the lowest bottom edge
    rows = []
    row_top = None
    for unit in sorted(units, key=lambda unit: (unit.box.bottom, unit.box.left)):
        if rows and unit.box.bottom < row_top:
            rows[-1].append(unit)
            row_top = max(row_top, unit.box.top)
        else:
            rows.append([unit])
            row_top = unit.box.top
    return rows


def judge_bank(design, nets, bank):
    problems = []

    # Find the MIM units of this bank
    met3 = design.region("met3")
    polygons = [polygon for polygon in bank.region("capm").each() if not (db.Region(polygon) & met3).is_empty()]
    units = [Unit(design, nets, polygon) for polygon in polygons]
    rows = rows_of(units)
    print("structure: %s, %s in %s" % (bank.name, count(len(units), "MIM unit"), count(len(rows), "row")))
    if not units:
        problems.append("%s has no MIM unit" % bank.name)
        return problems

    # Judge the two ends of each row
    for row in rows:
        span = design.y_um(min(unit.box.bottom for unit in row), max(unit.box.top for unit in row))
        dummies = sum(1 for unit in row if unit.dummy)
        print("structure: row at y %s um, %s, %s" % (span, count(len(row), "unit"), count(dummies, "dummy", "dummies")))
        ends = (
            ("left", min(row, key=lambda unit: (unit.box.left, unit.box.bottom))),
            ("right", max(row, key=lambda unit: (unit.box.right, unit.box.top))),
        )
        for side, unit in ends:
            if not unit.dummy:
                problems.append("row at y %s um of %s has no dummy at its %s end, the unit at %s um has its plates on two nets"
                                % (span, bank.name, side, unit.where))
    return problems


def check_bank_dummies(design):
    banks = design.placements(BANK_CELL)
    if not banks:
        raise CannotRun("no cell %s in or under top cell %s" % (BANK_CELL, design.top.name))
    print("structure: %s" % count(len(banks), "bank placement"))
    nets = PlateNets(design)
    problems = []
    for bank in banks:
        problems += judge_bank(design, nets, bank)
    return problems


def sides_text(sides):
    if not sides:
        return "no side"
    if len(sides) == 1:
        return "the %s side only" % sides[0]
    return "the %s and %s sides" % (", ".join(sides[:-1]), sides[-1])


def met5_at_sides(design, marker):
    # Select the met5 outside the marker that meets each side
    box = marker.bbox()
    outside = (design.region("met5") - db.Region(marker)).merged()
    strips = {
        "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
        "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top + 1),
    }
    return {side: outside.overlapping(db.Region(strip)) for side, strip in strips.items()}


def check_spiral_marker(design):
    spirals = design.placements(SPIRAL_CELL)
    if not spirals:
        raise CannotRun("no cell %s in or under top cell %s" % (SPIRAL_CELL, design.top.name))
    for spiral in spirals:
        print("structure: %s, outline %s um" % (spiral.name, design.box_um(spiral.box)))

    # Count the markers
    markers = design.region("met5 resistor")
    places = [design.box_um(polygon.bbox()) for polygon in markers.each()]
    print("structure: %s in cell %s" % (count(len(places), "met5 resistor marker"), design.top.name))
    if not places:
        return ["no met5 resistor marker (GDS 72/13) in cell %s, the spiral needs one" % design.top.name]
    if len(places) > 1:
        return ["%d met5 resistor markers where the spiral needs one, at %s um" % (len(places), " and ".join(places))]
    marker = next(markers.each())
    where = places[0]
    problems = []

    # Place the marker on the spiral
    if not any(marker.bbox().inside(spiral.box) for spiral in spirals):
        problems.append("the marker at %s um lies outside every %s outline" % (where, SPIRAL_CELL))

    # Check that it cuts a met5 trace
    pieces = met5_at_sides(design, marker)
    touched = [side for pair in OPPOSITE_SIDES for side in pair if not pieces[side].is_empty()]
    print("structure: marker at %s um, met5 meets %s" % (where, sides_text(touched)))
    across = [(first, second) for first, second in OPPOSITE_SIDES if first in touched and second in touched]
    if not across:
        problems.append("the marker at %s um cuts no met5 trace, met5 meets %s" % (where, sides_text(touched)))
    elif not any((pieces[first] & pieces[second]).is_empty() for first, second in across):
        first, second = across[0]
        problems.append("the marker at %s um cuts no met5 trace, met5 joins its %s and %s sides around it"
                        % (where, first, second))
    return problems


# Checks in the order they run
CHECKS = [
    ("rings", "guard rings", check_guard_rings),
    ("dummies", "bank dummies", check_bank_dummies),
    ("marker", "spiral marker", check_spiral_marker),
]
CHECK_NAMES = [name for name, title, check in CHECKS]


def run_check(design, title, check):
    # Run one check and give its problems, or None when it cannot run
    print("structure: checking %s" % title)
    try:
        found = check(design)
    except CannotRun as error:
        print("structure: cannot run: %s" % error)
        print("structure: %s, cannot run" % title)
        return None
    except Exception as error:
        # A crash in a check is reported and never passes
        print("structure: cannot run: %s: %s" % (type(error).__name__, error))
        print("structure: %s, cannot run" % title)
        return None
    for problem in found:
        print("structure: problem: %s" % problem)
    print("structure: %s, %s" % (title, count(len(found), "problem")))
    return found


def main(argv):
    parser = argparse.ArgumentParser(description="Check guard rings, bank dummies and the spiral marker in a sky130A GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", default=None)
    parser.add_argument("--check", action="append", metavar="NAME",
                        help="run only this check, one of %s; repeat for more" % ", ".join(CHECK_NAMES))
    args = parser.parse_args(argv)

    # Take the chosen checks, or all
    chosen = args.check or CHECK_NAMES
    unknown = [name for name in chosen if name not in CHECK_NAMES]
    if unknown:
        print("structure: cannot run: unknown check %s, choose from %s" % (" ".join(unknown), ", ".join(CHECK_NAMES)))
        print("structure: FAIL (cannot run)")
        return 2

    # Read the layout
    print("structure: reading %s" % args.gds)
    try:
        design = Design(args.gds, args.top)
    except CannotRun as error:
        print("structure: cannot run: %s" % error)
        print("structure: FAIL (cannot run)")
        return 2
    except Exception as error:
        print("structure: cannot run: %s: %s" % (type(error).__name__, error))
        print("structure: FAIL (cannot run)")
        return 2
    print("structure: top cell %s, database unit %g um" % (design.top.name, design.layout.dbu))

    # Run each chosen check
    problems = []
    blocked = []
    for name, title, check in CHECKS:
        if name not in chosen:
            continue
        found = run_check(design, title, check)
        if found is None:
            blocked.append(title)
        else:
            problems += found

    # Give the verdict
    if blocked:
        print("structure: FAIL (cannot run)")
        return 2
    if problems:
        print("structure: FAIL (%d problems)" % len(problems))
        return 1
    print("structure: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
