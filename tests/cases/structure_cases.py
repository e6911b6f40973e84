# Layout structure test layouts

import os
import sys

import klayout.db as db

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
    "rm5": (72, 13),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Ring outline in um, the device sits in its middle
RING_OUTER = (0.0, 0.0, 6.0, 5.0)
RING_WIDTH = 0.5
MET1_WIDTH = 0.3
IMPLANT_MARGIN = 0.125
WELL_MARGIN = 0.4
GATE_CENTRE = (3.0, 2.5)

# The gap sits halfway up the right side of a ring
GAP_Y = 2.5

# MIM unit in um, from the lower left corner of its capm
UNIT_SIDE = 2.0
PLATE_MARGIN = 0.4
UNIT_PITCH = 3.5
ROW_PITCH = 4.0

# Three branches of the bank, one row each, the last with larger units
BRANCH = "DR_RD"
BRANCH_SIDES = (2.0, 2.0, 2.5)

# Spiral turn in um, with the marker across the top bar
TRACE_WIDTH = 2.0
TURN_OUTER = 20.0
MARKER_X = (9.0, 10.0)


class Case:
    def __init__(self, name, top_name=None):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(top_name or name)

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def place(self, child, dx=0.0, dy=0.0, parent=None):
        parent = parent or self.top
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))

    def write(self, folder):
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        print("structure_cases: wrote %s" % path)


def frame(case, cell, layer, outer, width, gap_dbu=None):
    # Draw a closed frame from four bars, or split the right bar at GAP_Y
    x1, y1, x2, y2 = outer
    case.box(cell, layer, x1, y1, x2, y1 + width)
    case.box(cell, layer, x1, y2 - width, x2, y2)
    case.box(cell, layer, x1, y1 + width, x1 + width, y2 - width)
    if gap_dbu is None:
        case.box(cell, layer, x2 - width, y1 + width, x2, y2 - width)
    else:
        gap = gap_dbu * case.layout.dbu
        case.box(cell, layer, x2 - width, y1 + width, x2, GAP_Y)
        case.box(cell, layer, x2 - width, GAP_Y + gap, x2, y2 - width)


def grown(outer, margin):
    x1, y1, x2, y2 = outer
    return (x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def mos(case, gate_type):
    # Draw one poly finger across a diffusion with its implant
    cell = case.cell("%s_%s" % (case.name, gate_type.lower()))
    cx, cy = GATE_CENTRE
    case.box(cell, "diff", cx - 1.0, cy - 0.5, cx + 1.0, cy + 0.5)
    case.box(cell, "poly", cx - 0.15, cy - 0.8, cx + 0.15, cy + 0.8)
    implant = "nsdm" if gate_type == "NMOS" else "psdm"
    margin = IMPLANT_MARGIN
    case.box(cell, implant, cx - 1.0 - margin, cy - 0.5 - margin, cx + 1.0 + margin, cy + 0.5 + margin)
    if gate_type == "PMOS":
        margin = WELL_MARGIN + IMPLANT_MARGIN
        case.box(cell, "nwell", cx - 1.0 - margin, cy - 0.5 - margin, cx + 1.0 + margin, cy + 0.5 + margin)
    return cell


def ring(case, kind, tap_gap=None, met1_gap=None, met1_on_tap=True, well=True):
    # Draw a tap ring with its implant, contacts and met1 loop
    cell = case.cell("%s_%s_ring" % (case.name, kind.replace("-", "")))
    frame(case, cell, "tap", RING_OUTER, RING_WIDTH, tap_gap)
    implant = "psdm" if kind == "p-tap" else "nsdm"
    frame(case, cell, implant, grown(RING_OUTER, IMPLANT_MARGIN), RING_WIDTH + 2 * IMPLANT_MARGIN)
    if kind == "n-tap" and well:
        frame(case, cell, "nwell", grown(RING_OUTER, WELL_MARGIN), RING_WIDTH + 2 * WELL_MARGIN)
    frame(case, cell, "li1", RING_OUTER, RING_WIDTH)
    x1, y1, x2, y2 = RING_OUTER
    for cx, cy in ((x1 + 0.25, 2.5), (x2 - 0.25, 1.5), (3.0, y1 + 0.25), (3.0, y2 - 0.25)):
        case.box(cell, "licon1", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        case.box(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)

    # Draw the met1 loop on the tap, or inset so it misses the tap
    inset = (RING_WIDTH - MET1_WIDTH) / 2
    if not met1_on_tap:
        inset = RING_WIDTH + 0.2
    met1_outer = grown(RING_OUTER, -inset)
    frame(case, cell, "met1", met1_outer, MET1_WIDTH, met1_gap)
    return cell


def ringed(name, gate_type, kind, **options):
    case = Case(name)
    case.place(mos(case, gate_type))
    case.place(ring(case, kind, **options))
    return case


def nwell_over(case, cell, outer):
    case.box(cell, "nwell", *grown(outer, WELL_MARGIN))


def mim_unit(case, kind, side=UNIT_SIDE):
    # Draw one MIM unit, its top plate on met4 and, for a dummy, tied down to its met3 plate
    cell = case.cell("%s_mim_%s_%d" % (case.name, kind, round(side * 1000)))
    margin = PLATE_MARGIN
    middle = side / 2
    case.box(cell, "met3", -margin, -margin, side + margin, side + margin)
    case.box(cell, "capm", 0.0, 0.0, side, side)
    case.box(cell, "via3", middle - 0.1, middle - 0.1, middle + 0.1, middle + 0.1)
    if kind == "real":
        case.box(cell, "met4", middle - 0.2, middle - 0.2, middle + 0.2, middle + 0.2)
        return cell

    # Run met4 past the capm edge, with the via3 down to met3 left out of an untied unit
    case.box(cell, "met4", middle - 0.2, middle - 0.2, middle + 0.2, side + 0.35)
    if kind == "dummy":
        case.box(cell, "via3", middle - 0.1, side + 0.1, middle + 0.1, side + 0.3)
    return cell


def bank(case, rows, name="lo4band_bank"):
    # Draw a bank from rows given as (x, y, pattern) or (x, y, pattern, side)
    # In a pattern D is a dummy, R a real unit, U an untied end unit and _ the switch's place at the axis.
    cell = case.top if case.top.name == name else case.cell(name)
    kinds = {"D": "dummy", "R": "real", "U": "untied"}
    units = {}
    for row in rows:
        x, y, pattern = row[:3]
        side = row[3] if len(row) > 3 else UNIT_SIDE
        for position, letter in enumerate(pattern):
            if letter == "_":
                continue
            key = (kinds[letter], side)
            if key not in units:
                units[key] = mim_unit(case, kinds[letter], side)
            case.place(units[key], x + position * UNIT_PITCH, y, parent=cell)
    return cell


def branch_rows(*patterns, sides=None):
    # Stack one row a branch, branch 1 at the bottom
    sides = sides or [UNIT_SIDE] * len(patterns)
    return [(0.0, row * ROW_PITCH, pattern, side) for row, (pattern, side) in enumerate(zip(patterns, sides))]


def bank_case(name, *patterns, at=(10.0, 20.0)):
    case = Case(name)
    case.place(bank(case, branch_rows(*patterns, sides=BRANCH_SIDES)), *at)
    return case


def spiral(case, marker="on", name="lo4band_spiral"):
    # Draw one open met5 turn, the top bar whole under the marker or split at it
    cell = case.top if case.top.name == name else case.cell(name)
    outer = TURN_OUTER
    width = TRACE_WIDTH
    case.box(cell, "met5", 4.0, 0.0, outer, width)
    case.box(cell, "met5", outer - width, width, outer, outer - width)
    case.box(cell, "met5", 0.0, 2 * width, width, outer - width)
    left, right = MARKER_X
    if marker == "split":
        case.box(cell, "met5", 0.0, outer - width, left, outer)
        case.box(cell, "met5", right, outer - width, outer, outer)
    elif marker == "gap_one_dbu":
        case.box(cell, "met5", 0.0, outer - width, left, outer)
        case.box(cell, "met5", right + case.layout.dbu, outer - width, outer, outer)
    else:
        case.box(cell, "met5", 0.0, outer - width, outer, outer)

    # Place the marker across the top bar
    if marker in ("on", "split", "gap_one_dbu"):
        case.box(cell, "rm5", left, outer - width, right, outer)
    elif marker == "narrow":
        case.box(cell, "rm5", left, outer - width + 0.5, right, outer - 0.5)
    elif marker == "trace_end":
        case.box(cell, "rm5", 3.0, 0.0, 4.0, width)
    return cell


def bank_cases():
    cases = []

    # Banks that pass, placed twice under a block and as the top, with the larger units at either end
    case = Case("bank_pass_hier")
    cell = bank(case, branch_rows(BRANCH, BRANCH, "DRR_RRD", sides=BRANCH_SIDES))
    case.place(cell, 10.0, 20.0)
    case.place(cell, 10.0, 40.0)
    cases.append(case)

    case = Case("bank_pass_top", top_name="lo4band_bank")
    bank(case, branch_rows(BRANCH, BRANCH, BRANCH, sides=BRANCH_SIDES[::-1]))
    cases.append(case)

    # A missing dummy at each end, at both ends, a dummy beside the end and an end that is not tied
    cases.append(bank_case("bank_left_missing", "RR_RD", BRANCH, BRANCH))
    cases.append(bank_case("bank_right_missing", BRANCH, BRANCH, "DR_RR"))
    cases.append(bank_case("bank_both_missing", BRANCH, "RR_RR", BRANCH))
    cases.append(bank_case("bank_middle_dummy", "RD_RD", BRANCH, BRANCH))
    cases.append(bank_case("bank_end_untied", BRANCH, BRANCH, "DR_RU"))

    # Rows that meet in y stay apart, rows that overlap by one database unit join
    case = Case("bank_rows_touch")
    case.place(bank(case, [(0.0, 0.0, "DRD"), (15.0, UNIT_SIDE, "RRD")]))
    cases.append(case)

    case = Case("bank_rows_overlap")
    case.place(bank(case, [(0.0, 0.0, "DRD"), (15.0, UNIT_SIDE - case.layout.dbu, "RRD")]))
    cases.append(case)

    # Units with no bank cell around them
    case = Case("bank_no_cell")
    bank(case, branch_rows(BRANCH), name="bank_no_cell")
    cases.append(case)

    # A bank with plates and capm but no capm over met3
    case = Case("bank_no_unit")
    cell = case.cell("lo4band_bank")
    case.box(cell, "met3", 0.0, 0.0, 10.0, 3.0)
    case.box(cell, "met4", 0.0, 0.0, 10.0, 3.0)
    case.box(cell, "capm", 0.0, 5.0, 2.0, 7.0)
    case.place(cell, 10.0, 20.0)
    cases.append(case)
    return cases


def marker_cases():
    cases = []

    # Markers that pass, in the spiral as the top and in a placed spiral with a split trace
    case = Case("marker_pass_top", top_name="lo4band_spiral")
    spiral(case)
    cases.append(case)

    case = Case("marker_pass_hier")
    case.place(spiral(case, marker="split"), 30.0, 40.0)
    cases.append(case)

    # No marker and two markers
    case = Case("marker_none", top_name="lo4band_spiral")
    spiral(case, marker="none")
    cases.append(case)

    case = Case("marker_two")
    cell = spiral(case)
    case.box(cell, "rm5", TURN_OUTER - TRACE_WIDTH, 9.0, TURN_OUTER, 10.0)
    case.place(cell)
    cases.append(case)

    # A marker on a lead outside the spiral, and one reaching a database unit past its outline
    case = Case("marker_outside")
    case.place(spiral(case, marker="none"))
    case.box(case.top, "met5", 30.0, 0.0, 40.0, TRACE_WIDTH)
    case.box(case.top, "rm5", 34.0, 0.0, 35.0, TRACE_WIDTH)
    cases.append(case)

    case = Case("marker_out_one_dbu")
    case.place(spiral(case, marker="none"))
    left, right = MARKER_X
    case.box(case.top, "rm5", left, TURN_OUTER - TRACE_WIDTH, right, TURN_OUTER + case.layout.dbu)
    cases.append(case)

    # Markers that cut no trace
    for name, marker in (("marker_trace_end", "trace_end"), ("marker_gap_one_dbu", "gap_one_dbu"), ("marker_narrow", "narrow")):
        case = Case(name)
        case.place(spiral(case, marker=marker))
        cases.append(case)

    # A marked trace with no spiral cell
    case = Case("marker_no_spiral")
    spiral(case, name="marker_no_spiral")
    cases.append(case)
    return cases


def block_case():
    # Place a ringed NMOS, a bank and a spiral under one top
    case = Case("block_all")
    case.place(mos(case, "NMOS"))
    case.place(ring(case, "p-tap"))
    case.place(bank(case, branch_rows(BRANCH, BRANCH, BRANCH, sides=BRANCH_SIDES)), 0.0, 10.0)
    case.place(spiral(case), 40.0, 0.0)
    return case


def build_cases():
    cases = []

    # NMOS in a p-tap ring
    cases.append(ringed("nmos_ptap_ring", "NMOS", "p-tap"))
    cases.append(ringed("nmos_ptap_tap_gap", "NMOS", "p-tap", tap_gap=300))
    cases.append(ringed("nmos_ptap_met1_gap", "NMOS", "p-tap", met1_gap=300))
    cases.append(ringed("nmos_ptap_met1_off_tap", "NMOS", "p-tap", met1_on_tap=False))
    cases.append(ringed("nmos_ptap_gap_zero", "NMOS", "p-tap", tap_gap=0))
    cases.append(ringed("nmos_ptap_gap_one_dbu", "NMOS", "p-tap", tap_gap=1))

    # NMOS alone
    case = Case("nmos_no_ring")
    case.place(mos(case, "NMOS"))
    cases.append(case)

    # NMOS in an n-tap ring, the well only under the ring
    cases.append(ringed("nmos_ntap_ring", "NMOS", "n-tap"))

    # NMOS in an nsdm tap ring with no well, which is no p-tap
    cases.append(ringed("nmos_nsdm_ring_no_well", "NMOS", "n-tap", well=False))

    # PMOS in an n-tap ring, one well over all
    case = ringed("pmos_ntap_ring", "PMOS", "n-tap", well=False)
    nwell_over(case, case.top, RING_OUTER)
    cases.append(case)

    # PMOS in a p-tap ring, the well only over the device
    cases.append(ringed("pmos_ptap_ring", "PMOS", "p-tap"))

    # Two devices, one ringed and one bare, in both orders
    case = Case("nmos_ringed_pmos_bare")
    case.place(mos(case, "NMOS"))
    case.place(ring(case, "p-tap"))
    case.place(mos(case, "PMOS"), dx=10.0)
    cases.append(case)

    case = Case("nmos_bare_pmos_ringed")
    case.place(mos(case, "NMOS"))
    pmos = ring(case, "n-tap", well=False)
    nwell_over(case, pmos, RING_OUTER)
    case.place(mos(case, "PMOS"), dx=10.0)
    case.place(pmos, dx=10.0)
    cases.append(case)

    # A ring with no transistor
    case = Case("no_transistor")
    case.place(ring(case, "p-tap"))
    cases.append(case)

    # Two top cells
    case = ringed("two_tops", "NMOS", "p-tap")
    other = case.cell("two_tops_other")
    case.place(ring(case, "n-tap"), parent=other)
    cases.append(case)

    # Bank, marker and whole-block layouts
    cases += bank_cases()
    cases += marker_cases()
    cases.append(block_case())
    return cases


def main(argv):
    if len(argv) != 1:
        print("usage: structure_cases.py FOLDER")
        return 2
    folder = argv[0]
    os.makedirs(folder, exist_ok=True)

    # Write each layout
    for case in build_cases():
        case.write(folder)

    # Write a GDS cut off partway through
    with open(os.path.join(folder, "nmos_ptap_ring.gds"), "rb") as stream:
        whole = stream.read()
    path = os.path.join(folder, "truncated.gds")
    with open(path, "wb") as stream:
        stream.write(whole[:len(whole) // 2])
    print("structure_cases: wrote %s" % path)

    # Write a text file named as a GDS
    path = os.path.join(folder, "garbled.gds")
    with open(path, "w") as stream:
        stream.write("this is a text file, not a GDS stream\n")
    print("structure_cases: wrote %s" % path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
