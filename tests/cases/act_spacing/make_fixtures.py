# Activ spacing fixtures

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
METAL1 = (8, 0)


def write(folder, name, boxes, layer=ACTIV):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    index = layout.layer(*layer)
    for box in boxes:
        cell.shapes(index).insert(db.DBox(*box))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    print(f"make_fixtures: wrote {path}")


def write_nested(folder, name, gap):
    """Two instances of one Activ box, GAP apart, so the check must flatten."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    leaf = layout.create_cell(f"{name}_leaf")
    leaf.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    for x in (0.0, 1.0 + gap):
        top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(x, 0)))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    print(f"make_fixtures: wrote {path}")


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    # two 1 um boxes side by side at the given gap
    for name, gap in (("gap_210", 0.21), ("gap_205", 0.205), ("gap_215", 0.215)):
        write(folder, name, [(0, 0, 1, 1), (1 + gap, 0, 2 + gap, 1)])

    # one pair at the rule and a second pair closer
    write(folder, "mixed", [(0, 0, 1, 1), (1.21, 0, 2.21, 1), (0, 1.205, 1, 2.205)])

    write(folder, "single", [(0, 0, 1, 1)])
    write(folder, "no_activ", [(0, 0, 1, 1), (1.21, 0, 2.21, 1)], METAL1)
    write_nested(folder, "nested_210", 0.21)


if __name__ == "__main__":
    main()
