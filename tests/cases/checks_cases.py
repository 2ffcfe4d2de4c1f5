# Cases of the own checks
#
#   $PYTHON_EXE tests/cases/checks_cases.py RULES FOLDER
#
# writes FOLDER/cases.gds, FOLDER/empty.gds and the list FOLDER/cases.txt, in
# which each line is CELL CASE RULE FAILS X1 Y1 X2 Y2: the case in that box of
# the cell must give a marker of RULE (FAILS 1) or no marker at all (FAILS 0).

import os
import sys
import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20),
          "npc": (95, 20), "boundary": (81, 4)}
EDGE_LAYERS = {"diff": "diff", "poly": "poly", "li1": "li", "npc": "npc", "met1": "met1"}
CUT = 0.17
UNDER = 0.005
HEIGHT = 3.33


def read_rules(path):
    """The rule file as {"rule": {name: (drawn, kind)}, "two_cut", "edge", "band"}."""
    rules = {"rule": {}, "two_cut": {}, "edge": {}, "band": {}}
    with open(path) as source:
        for line in source:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "margin":
                rules["margin"] = float(words[1])
            elif words[0] == "rule":
                rules["rule"][words[1]] = (float(words[3]), words[4])
            elif words[0] in ("two_cut", "edge"):
                rules[words[0]][words[1]] = float(words[2])
            elif words[0] == "band":
                rules["band"][words[1]] = (float(words[2]), float(words[3]))
            else:
                sys.exit(f"checks_cases.py: unknown line in {path}: {line.strip()}")
    return rules


def square(layer, x, y, size=CUT):
    return (layer, x, y, x + size, y + size)


def around(layer, x1, y1, x2, y2, v):
    return (layer, x1 - v, y1 - v, x2 + v, y2 + v)


# margin cases: each takes the tested value v and gives its rectangles in um
def spacing(layer, other=None, size=None):
    other = other or layer
    if size:
        return lambda v: [square(layer, 0, 0, size), square(other, size + v, 0, size)]
    return lambda v: [(layer, 0, 0, 0.5, 1.0), (other, 0.5 + v, 0, 1.0 + v, 1.0)]


def implanted(layer, implant, v=0.2):
    return [(layer, 0, 0, 0.5, 0.5), around(implant, 0, 0, 0.5, 0.5, v)]


def poly_pad():
    return [("poly", 0, 0, 0.37, 0.37), square("licon", 0.1, 0.1)]


def cut_in(outer, cut="licon", x=None, y=None):
    """A cut enclosed by v on the sides across x, and by y (or v) on the others."""
    def shapes(v):
        ends = v if y is None else y
        return [square(cut, 0, 0), (outer, -v, -ends, CUT + v, CUT + ends)]
    return shapes


MARGIN_CASES = [
    ("difftap.3", "difftap.3", lambda v: spacing("diff", "tap")(v) + [
        ("nsdm", -0.2, -0.2, 0.5 + v / 2, 1.2), ("psdm", 0.5 + v / 2, -0.2, 1.2 + v, 1.2)]),
    ("poly.2", "poly.2", spacing("poly")),
    ("licon.2", "licon.2", spacing("licon", size=CUT)),
    ("li.3", "li.3", spacing("li")),
    ("ct.2", "ct.2", spacing("mcon", size=CUT)),
    ("met1.2", "met1.2", spacing("met1")),
    ("npc.2", "npc.2", spacing("npc")),
    ("nsd.2_nsdm", "nsd.2", spacing("nsdm")),
    ("nsd.2_psdm", "nsd.2", spacing("psdm")),
    ("poly.4", "poly.4", lambda v: [("poly", 0, 0, 0.15, 1.0), ("diff", 0.15 + v, 0, 0.65 + v, 1.0)]),
    ("difftap.9", "difftap.9", lambda v: implanted("diff", "nsdm") + [("nwell", 0.5 + v, -0.5, 1.5 + v, 1.0)]),
    ("difftap.11", "difftap.11", lambda v: implanted("tap", "psdm") + [("nwell", 0.5 + v, -0.5, 1.5 + v, 1.0)]),
    ("licon.11", "licon.11", lambda v: [("diff", 0, 0, 0.69 + v, 0.5), ("poly", 0.27, -0.2, 0.42, 0.7),
                                        square("licon", 0.42 + v, 0.165)]),
    ("licon.14", "licon.14", lambda v: poly_pad() + [("diff", 0.27 + v, 0, 0.77 + v, 0.37)]),
    ("licon.9", "licon.9", lambda v: poly_pad() + [("diff", 0.27 + v, 0, 0.77 + v, 0.37),
                                                   around("psdm", 0.27 + v, 0, 0.77 + v, 0.37, 0.2)]),
    ("difftap.8", "difftap.8", lambda v: implanted("diff", "psdm") + [around("nwell", 0, 0, 0.5, 0.5, v)]),
    ("difftap.10", "difftap.10", lambda v: implanted("tap", "nsdm") + [around("nwell", 0, 0, 0.5, 0.5, v)]),
    ("licon.5a", "licon.5a", cut_in("diff", y=0.1)),
    ("licon.8", "licon.8", cut_in("poly", y=0.1)),
    ("nsd.5a_nsdm", "nsd.5a", lambda v: implanted("diff", "nsdm", v)),
    ("nsd.5a_psdm", "nsd.5a", lambda v: implanted("diff", "psdm", v)),
    ("nsd.5b_nsdm", "nsd.5b", lambda v: implanted("tap", "nsdm", v)),
    ("nsd.5b_psdm", "nsd.5b", lambda v: implanted("tap", "psdm", v)),
    ("ct.4", "ct.4", cut_in("li", "mcon")),
    ("met1.4", "met1.4", cut_in("met1", "mcon", y=0.08)),
    ("licon.5c", "licon.5c", cut_in("diff")),
    ("licon.7", "licon.7", cut_in("tap")),
    ("licon.8a", "licon.8a", cut_in("poly")),
    ("li.5", "li.5", cut_in("li")),
    ("met1.5", "met1.5", cut_in("met1", "mcon")),
    ("poly.8", "poly.8", lambda v: [("diff", 0, 0, 0.69, 0.5), ("poly", 0.27, -v, 0.42, 0.5 + v)]),
    ("poly.7", "poly.7", lambda v: [("diff", 0, 0, 2 * v + 0.15, 0.5), ("poly", v, -0.2, v + 0.15, 0.7)]),
]


def grown(shapes, layers, by):
    """One box of the bounding box of the shapes on these layers, grown on every side."""
    boxes = [shape[1:] for shape in shapes if shape[0] in layers]
    return (min(b[0] for b in boxes) - by, min(b[1] for b in boxes) - by,
            max(b[2] for b in boxes) + by, max(b[3] for b in boxes) + by)


def context(shapes):
    """The implant, nwell, li and met1 that a case leaves out and a drawn cell always has,
    grown past every enclosure rule, so that only the rule under test can fail. An n
    diffusion or a p tap needs no nwell."""
    layers = {shape[0] for shape in shapes}
    extra = []
    if not layers & {"nsdm", "psdm", "nwell"}:
        for inner, implant in (("diff", "nsdm"), ("tap", "psdm")):
            if inner in layers:
                extra.append((implant,) + grown(shapes, {inner}, 0.2))
    for implant, inner in (("psdm", "diff"), ("nsdm", "tap")):
        if {implant, inner} <= layers and "nwell" not in layers:
            extra.append(("nwell",) + grown(shapes, {inner}, 0.25))
    if "mcon" in layers:
        for outer in ("li", "met1"):
            if outer not in layers:
                extra.append((outer,) + grown(shapes, {"mcon"}, 0.1))
    return shapes + extra


# an inner shape with no outer layer at all, which must fail in the under cell
OUTSIDE_CASES = [
    ("difftap.8_outside", "difftap.8", implanted("diff", "psdm")),
    ("difftap.10_outside", "difftap.10", implanted("tap", "nsdm")),
    ("nsd.5a_outside", "nsd.5a", [("diff", 0, 0, 0.5, 0.5)]),
    ("nsd.5b_outside", "nsd.5b", [("tap", 0, 0, 0.5, 0.5)]),
    ("ct.4_outside", "ct.4", [square("mcon", 0, 0), around("met1", 0, 0, CUT, CUT, 0.1)]),
    ("met1.4_outside", "met1.4", [square("mcon", 0, 0), around("li", 0, 0, CUT, CUT, 0.1)]),
]


class Cell:
    """A cell of the case GDS that lists the box of each case it holds."""

    def __init__(self, layout, name, listing):
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.listing = listing

    def draw(self, shapes, dx=0.0, dy=0.0):
        for layer, x1, y1, x2, y2 in shapes:
            index = self.layout.layer(*LAYERS[layer])
            self.cell.shapes(index).insert(db.DBox(x1 + dx, y1 + dy, x2 + dx, y2 + dy))

    def draw_merged(self, shapes, dx=0.0, dy=0.0):
        """Each layer's rectangles as one merged polygon, as a node drawn in one piece."""
        regions = {}
        for layer, x1, y1, x2, y2 in shapes:
            box = db.DBox(x1 + dx, y1 + dy, x2 + dx, y2 + dy).to_itype(self.layout.dbu)
            regions.setdefault(layer, db.Region()).insert(box)
        for layer, region in regions.items():
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region.merged())

    def case(self, name, rule, fails, shapes, dx=0.0, dy=0.0, merged=False):
        if merged:
            self.draw_merged(shapes, dx, dy)
        else:
            self.draw(shapes, dx, dy)
        box = db.DBox()
        for _, x1, y1, x2, y2 in shapes:
            box += db.DBox(x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        self.listing.append(f"{self.name} {name} {rule} {fails} "
                            f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")


def edge_cases(cell, rules, width, under):
    """Each edge layer at its clearance from both edges, and li1 and met1 at their bands' ends."""
    delta = UNDER if under else 0.0
    for k, (name, clearance) in enumerate(sorted(rules["edge"].items())):
        if name not in EDGE_LAYERS:
            sys.exit(f"checks_cases.py: no edge case for layer {name}")
        y = 0.6 + 0.5 * k
        inset = clearance - delta
        left = EDGE_LAYERS[name]
        right = "tap" if name == "diff" else left
        cell.case(f"edge.{name}_left", f"edge.{name}", int(under), context([(left, inset, y, inset + 0.3, y + 0.25)]))
        cell.case(f"edge.{name}_right", f"edge.{name}", int(under),
                  context([(right, width - inset - 0.3, y, width - inset, y + 0.25)]))
    # li1 bands on the left edge, met1 bands on the right
    for name, x in (("li1", 0.0), ("met1", width - 0.3)):
        low, high = rules["band"][name]
        layer = EDGE_LAYERS[name]
        cell.case(f"band.{name}_low", f"edge.{name}", int(under), [(layer, x, 0.0, x + 0.3, low + delta)])
        cell.case(f"band.{name}_high", f"edge.{name}", int(under), [(layer, x, high - delta, x + 0.3, HEIGHT)])


def margin_cells(layout, rules, listing):
    """margins_at holds every case at its drawn value, margins_under 5 nm under it."""
    checked = {name for name, (_, kind) in rules["rule"].items() if kind != "width"}
    covered = {rule for _, rule, _ in MARGIN_CASES}
    if checked != covered:
        sys.exit(f"checks_cases.py: margin cases {sorted(covered)} differ from the rules {sorted(checked)}")
    width = 3.0 + 4.0 * (len(MARGIN_CASES) + len(OUTSIDE_CASES))
    for under in (False, True):
        cell = Cell(layout, "margins_under" if under else "margins_at", listing)
        cell.draw([("boundary", 0.0, 0.0, width, HEIGHT)])
        for k, (name, rule, shapes) in enumerate(MARGIN_CASES):
            value = rules["rule"][rule][0] - (UNDER if under else 0.0)
            cell.case(name, rule, int(under), context(shapes(round(value, 3))), 3.0 + 4.0 * k, 1.0)
        if under:
            for k, (name, rule, shapes) in enumerate(OUTSIDE_CASES, len(MARGIN_CASES)):
                cell.case(name, rule, 1, shapes, 3.0 + 4.0 * k, 1.0)
        edge_cases(cell, rules, width, under)


# contact cases: a node with its cuts stacked along y from the bottom
def stack(layer, width, length, cuts, end, side, pitch=0.36):
    shapes = [(layer, 0.0, 0.0, width, length)]
    for k in range(cuts):
        shapes.append(square("licon", side, end + k * pitch))
    return shapes


def drain(length, cuts):
    """A gate over diffusion, its drain right of it holding cuts stacked from the bottom."""
    shapes = [("diff", 0.0, 0.0, 1.0, length), ("poly", 0.5, -0.15, 0.65, length + 0.15)]
    return shapes + [square("licon", 0.745, 0.06 + k * 0.36) for k in range(cuts)]


def turned(shapes):
    return [(layer, y1, x1, y2, x2) for layer, x1, y1, x2, y2 in shapes]


def contact_cell(layout, rules, listing):
    """Each node kind at its two-cut length and 5 nm under it, and at its least width for a cut."""
    cell = Cell(layout, "contacts", listing)
    cases = []
    lengths = rules["two_cut"]
    for label, length, cuts, fails in (("at_two", 0, 2, 0), ("at_one", 0, 1, 1), ("under_one", UNDER, 1, 0)):
        cases.append((f"drain_{label}", fails, drain(lengths["diff"] - length, cuts)))
        cases.append((f"pad_{label}", fails, turned(stack("poly", 0.37, lengths["poly"] - length, cuts, 0.07, 0.1))))
        cases.append((f"tap_{label}", fails, stack("tap", 0.19, lengths["tap"] - length, cuts, 0.14, 0.01)))
    # the least width that holds a cut: the cut and the enclosure across it
    across = {"diff": rules["rule"]["licon.5a"][0], "poly": rules["rule"]["licon.8"][0], "tap": 0.0}
    merged = set()
    for kind, enclosure in across.items():
        least = round(CUT + 2 * enclosure, 3)
        end = (lengths[kind] - 2 * CUT - rules["rule"]["licon.2"][0]) / 2
        for label, width, fails in (("under", least - UNDER, 0), ("at", least, 1), ("over", least + 0.01, 1)):
            shapes = stack(kind, round(width, 3), lengths[kind], 1, end, (width - CUT) / 2)
            if kind == "tap" and label == "under":
                # A tap under the cut's own width can't hold its cut inside,
                # so it is widened to the cut where the cut stands, and the
                # deck's width test alone decides the case.
                shapes = [(kind, 0.0, 0.0, round(width, 3), lengths[kind]), (kind, 0.0, end, CUT, end + CUT),
                          square("licon", 0.0, end)]
                merged |= {f"{kind}_width_{label}", f"{kind}_width_{label}_x"}
            cases.append((f"{kind}_width_{label}", fails, shapes))
            cases.append((f"{kind}_width_{label}_x", fails, turned(shapes)))
    # a tap of the two-cut length drawn as two boxes that meet is one node
    half = lengths["tap"] / 2
    cases.append(("tap_two_boxes_one", 1, [("tap", 0.0, 0.0, 0.19, half), ("tap", 0.0, half, 0.19, lengths["tap"]),
                                           square("licon", 0.01, 0.14)]))
    for k, (name, fails, shapes) in enumerate(cases):
        cell.case(name, "two_cuts", fails, shapes, 3.0 * k, 0.0, name in merged)
    cell.draw([("boundary", -1.0, -1.0, 3.0 * len(cases), 3.0)])


# draw the contact and margin cells from the rule file
rules = read_rules(sys.argv[1])
folder = sys.argv[2]
listing = ["# Written by tests/cases/checks_cases.py"]
layout = db.Layout()
layout.dbu = 0.001
contact_cell(layout, rules, listing)
margin_cells(layout, rules, listing)

# a cell with shapes and no boundary, and one with a boundary of two boxes
Cell(layout, "no_boundary", listing).draw(drain(rules["two_cut"]["diff"], 2) + [("li", 0, 0, 0.5, 0.5)])
Cell(layout, "two_boundaries", listing).draw(drain(rules["two_cut"]["diff"], 2) + [
    ("boundary", -1.0, -1.0, 0.5, 3.0), ("boundary", 0.6, -1.0, 2.0, 3.0)])
layout.write(os.path.join(folder, "cases.gds"))

# a GDS whose only cell holds no shape
empty = db.Layout()
empty.dbu = 0.001
empty.create_cell("empty")
empty.write(os.path.join(folder, "empty.gds"))

# write the case list
with open(os.path.join(folder, "cases.txt"), "w") as channel:
    channel.write("\n".join(listing) + "\n")
