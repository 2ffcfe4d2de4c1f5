# Cases of the own checks, each a cell of one GDS
#
#   $PYTHON_EXE tests/cases/checks_cases.py OUT.gds

import sys
import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "boundary": (81, 4)}

layout = db.Layout()
layout.dbu = 0.001


def cell(name, shapes):
    """A cell with these (layer, x1, y1, x2, y2) rectangles in um and a wide boundary."""
    top = layout.create_cell(name)
    shapes = shapes + [("boundary", -1.0, -1.0, 3.0, 3.0)]
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def drain(name, height, cuts):
    """A gate over diffusion, its drain right of it holding cuts stacked from the bottom."""
    shapes = [("diff", 0.0, 0.0, 1.0, height), ("poly", 0.5, -0.15, 0.65, height + 0.15)]
    for k in range(cuts):
        y = 0.06 + k * 0.36
        shapes.append(("licon", 0.745, y, 0.915, y + 0.17))
    cell(name, shapes)


def pad(name, length, cuts):
    """A poly pad with its cuts side by side."""
    shapes = [("poly", 0.0, 0.0, length, 0.37)]
    for k in range(cuts):
        x = 0.07 + k * 0.36
        shapes.append(("licon", x, 0.1, x + 0.17, 0.27))
    cell(name, shapes)


def tap(name, length, cuts):
    """A tap with its cuts stacked from the bottom."""
    shapes = [("tap", 0.0, 0.0, 0.19, length)]
    for k in range(cuts):
        y = 0.14 + k * 0.36
        shapes.append(("licon", 0.01, y, 0.18, y + 0.17))
    cell(name, shapes)


# contact deck: 0.65 um of drain, 0.67 um of poly pad and 0.81 um of tap hold two cuts
drain("drain_0650_two", 0.65, 2)
drain("drain_0650_one", 0.65, 1)
drain("drain_0645_one", 0.645, 1)
pad("pad_0670_two", 0.67, 2)
pad("pad_0670_one", 0.67, 1)
pad("pad_0665_one", 0.665, 1)
tap("tap_0810_two", 0.81, 2)
tap("tap_0810_one", 0.81, 1)
tap("tap_0805_one", 0.805, 1)

# margin deck, each kind of rule at its drawn value and 5 nm under it
for name, gap in (("space_at", 0.19), ("space_under", 0.185)):
    cell(name, [("li", 0.0, 0.0, 0.17, 1.0), ("li", 0.17 + gap, 0.0, 0.34 + gap, 1.0)])
for name, gap in (("separation_at", 0.21), ("separation_under", 0.205)):
    cell(name, [("poly", 0.0, 0.0, 0.31, 0.37), ("licon", 0.07, 0.1, 0.24, 0.27),
                ("diff", 0.24 + gap, 0.0, 1.0, 0.5)])
for name, side in (("enclosure_at", 0.05), ("enclosure_under", 0.045)):
    cell(name, [("mcon", 0.0, 0.0, 0.17, 0.17), ("met1", -0.08, -side, 0.25, 0.17 + side)])
for name, end in (("one_direction_at", 0.10), ("one_direction_under", 0.095)):
    cell(name, [("licon", 0.0, 0.0, 0.17, 0.17), ("li", -end, 0.0, 0.17 + end, 0.17)])
for name, cap in (("extension_at", 0.15), ("extension_under", 0.145)):
    cell(name, [("diff", 0.0, 0.0, 0.69, 0.5), ("poly", 0.27, -cap, 0.42, 0.5 + cap)])
for name, clearance in (("edge_at", 0.115), ("edge_under", 0.11)):
    cell(name, [("poly", -1.0 + clearance, 0.0, -0.7, 1.0)])

layout.write(sys.argv[1])
