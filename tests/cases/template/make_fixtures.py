#!/usr/bin/env python3
# template check fixtures

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "checks"))
from template_check import LAYERS  # noqa: E402


CELLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "cells")

SOURCES = {
    "xor": "gs_xor2_x1.gds",
    "dff": "gs_dfftspc_r_x1.gds",
}

# The edits below are placed on these cells as built, so a rebuilt cell
# that moved is refused instead of giving fixtures that test nothing.
ANCHORS = {
    "xor": {"boundary": (0, 0, 4.32, 5.04), "labels": {"A": (2.88, 2.1), "B": (2.4, 2.1), "Y": (3.84, 3.36)}},
    "dff": {"boundary": (0, 0, 6.24, 5.04), "labels": {"CLK": (1.44, 2.52), "X": (1.08, 1.33)}},
}

# name, source cell, changes (boxes in um as left, bottom, right, top)
FIXTURES = [
    ("xor_ok", "xor", []),
    ("dff_ok", "dff", []),

    # boundary
    ("boundary_left", "xor", [("boundary", (0.005, 0, 4.32, 5.04))]),
    ("boundary_bottom", "xor", [("boundary", (0, 0.005, 4.32, 5.04))]),
    ("boundary_tall", "xor", [("boundary", (0, 0, 4.32, 5.045))]),
    ("boundary_short", "xor", [("boundary", (0, 0, 4.32, 5.035))]),
    ("boundary_wide", "xor", [("boundary", (0, 0, 4.325, 5.04))]),
    ("boundary_narrow", "xor", [("boundary", (0, 0, 4.315, 5.04))]),
    ("boundary_none", "xor", [("drop", "prBoundary")]),
    ("boundary_two", "xor", [("add", "prBoundary", (4.8, 0, 5.28, 5.04))]),

    # rails
    ("vss_top", "xor", [("add", "Metal1", (0, 0.15, 4.32, 0.155))]),
    ("vss_bottom", "xor", [("cut", "Metal1", (0, -0.15, 4.32, -0.145))]),
    ("vss_left", "xor", [("add", "Metal1", (-0.005, -0.15, 0, 0.15))]),
    ("vss_right", "xor", [("cut", "Metal1", (4.315, -0.15, 4.32, 0.15))]),
    ("vss_notch_left", "xor", [("cut", "Metal1", (0, 0.145, 0.3, 0.15))]),
    ("vss_notch_right", "xor", [("cut", "Metal1", (4.02, 0.145, 4.32, 0.15))]),
    ("vdd_bottom", "xor", [("add", "Metal1", (0, 4.885, 4.32, 4.89))]),
    ("vdd_top", "xor", [("cut", "Metal1", (0, 5.185, 4.32, 5.19))]),
    ("vdd_notch_left", "xor", [("cut", "Metal1", (0, 4.89, 0.3, 4.895))]),
    ("vdd_notch_right", "xor", [("cut", "Metal1", (4.02, 4.89, 4.32, 4.895))]),

    # pins
    ("pin_x_right", "xor", [("move", "A", 0.005, 0)]),
    ("pin_x_left", "xor", [("move", "A", -0.005, 0)]),
    ("pin_y_up", "xor", [("move", "A", 0, 0.005)]),
    ("pin_y_down", "xor", [("move", "A", 0, -0.005)]),
    ("pad_right", "xor", [("cut", "Metal1", (3.98, 3.235, 3.99, 3.465))]),
    ("pad_top", "xor", [("cut", "Metal1", (3.82, 3.46, 3.99, 3.465))]),
    ("pin_bare", "xor", [("move", "A", -2.4, 0.84)]),
    ("label_not_port", "xor", [("label", "C", 0.48, 2.94)]),
    ("port_no_pin_shape", "xor", [("drop_pin", "A")]),
    ("vsub_no_pin_shape", "xor", [("drop_pin", "VSUB")]),
    ("vnw_pin_short", "xor", [("trim_pin", "VNW", 0.005)]),
    ("pin_shape_right", "xor", [("shift_pin", "A", 0.005, 0)]),
    ("pin_shape_down", "xor", [("shift_pin", "A", 0, -0.005)]),
    ("pin_unlabelled", "xor", [("unlabel", "A")]),
    ("no_pin_shapes", "xor", [("drop", "Metal1 pin")]),
    ("no_vdd_label", "xor", [("unlabel", "VDD")]),

    # NWell
    ("nwell_up", "xor", [("cut", "NWell", (-0.24, 2.375, 4.56, 2.38))]),
    ("nwell_down", "xor", [("add", "NWell", (-0.24, 2.37, 4.56, 2.375))]),
    ("nwell_low_left", "xor", [("add", "NWell", (-0.24, 2.37, 2.0, 2.375))]),
    ("nwell_low_right", "xor", [("add", "NWell", (2.0, 2.37, 4.56, 2.375))]),
    ("nwell_low_high", "xor", [("add", "NWell", (-0.24, 2.37, 1.0, 2.375)), ("cut", "NWell", (3.0, 2.375, 4.56, 2.38))]),
    ("nwell_high_low", "xor", [("cut", "NWell", (-0.24, 2.375, 1.0, 2.38)), ("add", "NWell", (3.0, 2.37, 4.56, 2.375))]),
    ("nwell_top", "xor", [("cut", "NWell", (-0.24, 5.035, 4.56, 5.04))]),
    ("nwell_above", "xor", [("add", "NWell", (-0.24, 5.04, 4.56, 5.045))]),
    ("nwell_short", "xor", [("cut", "NWell", (4.315, 2.375, 4.56, 5.04))]),
    ("nwell_stray", "xor", [("add", "NWell", (1.0, 1.2, 1.5, 1.6))]),

    # pSD
    ("psd_low_up", "xor", [("add", "pSD", (-0.03, 0.615, 4.35, 0.62))]),
    ("psd_low_down", "xor", [("cut", "pSD", (-0.03, 0.61, 4.35, 0.615))]),
    ("psd_low_dip_left", "xor", [("cut", "pSD", (0, 0.61, 1.0, 0.615))]),
    ("psd_low_dip_right", "xor", [("cut", "pSD", (3.32, 0.61, 4.32, 0.615))]),
    ("psd_high_up", "xor", [("add", "pSD", (0.52, 4.425, 3.8, 4.43))]),
    ("psd_high_down", "xor", [("cut", "pSD", (0, 4.42, 4.32, 4.425))]),
    ("psd_high_left", "xor", [("add", "pSD", (0.52, 4.425, 1.0, 4.43))]),
    ("psd_high_right", "xor", [("add", "pSD", (3.3, 4.425, 3.8, 4.43))]),
    ("psd_nmos", "xor", [("add", "pSD", (1.0, 1.2, 1.5, 1.6))]),

    # guard strips and tracks
    ("ptap_bottom", "xor", [("add", "Activ", (0, 0.28, 4.32, 0.285))]),
    ("ptap_top", "xor", [("cut", "Activ", (0, 0.58, 4.32, 0.585))]),
    ("ptap_end", "xor", [("cut", "Activ", (4.315, 0.285, 4.32, 0.585))]),
    ("ntap_bottom", "xor", [("cut", "Activ", (0, 4.455, 4.32, 4.46))]),
    ("ntap_top", "xor", [("add", "Activ", (0, 4.755, 4.32, 4.76))]),
    ("ntap_end", "xor", [("add", "Activ", (-0.005, 4.455, 0, 4.755))]),
    ("vsub_up", "xor", [("cut", "Metal2", (0, 0.335, 4.32, 0.34)), ("add", "Metal2", (0, 0.535, 4.32, 0.54))]),
    ("vsub_end", "xor", [("cut", "Metal2", (4.315, 0.335, 4.32, 0.535))]),
    ("vnw_bottom", "xor", [("add", "Metal2", (0, 4.5, 4.32, 4.505))]),
    ("vnw_top", "xor", [("cut", "Metal2", (0, 4.7, 4.32, 4.705))]),

    # clock track of the register
    ("clock_left_in", "dff", [("cut", "Metal2", (0.105, 0.745, 0.11, 0.945))]),
    ("clock_left_out", "dff", [("add", "Metal2", (0.1, 0.745, 0.105, 0.945))]),
    ("clock_right", "dff", [("add", "Metal2", (6.135, 0.745, 6.14, 0.945))]),
    ("clock_bottom", "dff", [("cut", "Metal2", (0.105, 0.745, 6.135, 0.75))]),
    ("clock_top", "dff", [("add", "Metal2", (0.105, 0.945, 6.135, 0.95))]),
    ("clock_notch_left", "dff", [("cut", "Metal2", (0.105, 0.94, 1.0, 0.945))]),
    ("clock_notch_right", "dff", [("cut", "Metal2", (5.5, 0.94, 6.135, 0.945))]),
    ("clock_broken", "dff", [("cut", "Metal2", (3.0, 0.745, 3.2, 0.945))]),

    # clock band of a cell without a clock
    ("band_piece", "xor", [("add", "Metal2", (1.0, 0.745, 2.0, 0.945))]),
    ("band_touch", "xor", [("add", "Metal2", (1.0, 0.945, 1.2, 1.3))]),
    ("band_step_in", "xor", [("add", "Metal2", (1.0, 0.94, 1.2, 1.3))]),

    # layers left out
    ("xor_bare", "xor", [("drop", "NWell"), ("drop", "pSD"), ("drop", "Activ"), ("drop", "Metal2")]),
]


def layer_index(layout, name):
    return layout.layer(*LAYERS[name])


def box(layout, corners):
    return db.DBox(*corners).to_itype(layout.dbu)


def replace(layout, cell, name, region):
    index = layer_index(layout, name)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region.merged())


def apply(layout, cell, change):
    kind = change[0]
    if kind in ("add", "cut"):
        _, name, corners = change
        region = db.Region(cell.shapes(layer_index(layout, name)))
        if kind == "add":
            region += db.Region(box(layout, corners))
        else:
            region -= db.Region(box(layout, corners))
        replace(layout, cell, name, region)
    elif kind == "boundary":
        replace(layout, cell, "prBoundary", db.Region(box(layout, change[1])))
    elif kind == "drop":
        cell.shapes(layer_index(layout, change[1])).clear()
    elif kind in ("move", "unlabel", "shift_pin", "drop_pin", "trim_pin"):
        metal = "Metal2" if change[1] in ("VSUB", "VNW") else "Metal1"
        shapes = cell.shapes(layer_index(layout, f"{metal} text"))
        found = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == change[1]]
        if len(found) != 1:
            raise SystemExit(f"make_fixtures: {len(found)} {metal} labels named {change[1]}, expected one")
        text = found[0].dtext
        pins = cell.shapes(layer_index(layout, f"{metal} pin"))
        holders = [shape for shape in pins.each() if not shape.is_text() and shape.dbbox().contains(text.position())]
        if kind == "unlabel":
            shapes.erase(found[0])
            return
        if len(holders) != 1:
            raise SystemExit(f"make_fixtures: label {change[1]} lies on {len(holders)} pin shapes, expected one")
        if kind == "drop_pin":
            pins.erase(holders[0])
            return
        if kind == "trim_pin":
            pin = holders[0].dbbox()
            holders[0].dbox = db.DBox(pin.left, pin.bottom, pin.right - change[2], pin.top)
            return
        vector = db.DVector(change[2], change[3])
        holders[0].dbox = holders[0].dbbox().moved(vector)
        if kind == "move":
            found[0].dtext = text.moved(vector)
    elif kind == "label":
        _, text, x, y = change
        cell.shapes(layer_index(layout, "Metal1 text")).insert(db.DText(text, db.DTrans(x, y)))
        cell.shapes(layer_index(layout, "Metal1 pin")).insert(db.DBox(x - 0.145, y - 0.105, x + 0.145, y + 0.105))
    else:
        raise SystemExit(f"make_fixtures: unknown change {change}")


def check_anchors(key, path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    boundary = db.Region(top.shapes(layer_index(layout, "prBoundary"))).bbox().to_dtype(layout.dbu)
    wanted = db.DBox(*ANCHORS[key]["boundary"])
    if boundary != wanted:
        raise SystemExit(f"make_fixtures: {path} has its boundary at {boundary}, the fixtures expect {wanted}")
    labels = {}
    for shape in top.shapes(layer_index(layout, "Metal1 text")).each():
        if shape.is_text():
            labels[shape.text_string] = (round(shape.dtext.x, 3), round(shape.dtext.y, 3))
    for label, place in ANCHORS[key]["labels"].items():
        if labels.get(label) != place:
            raise SystemExit(f"make_fixtures: {path} has label {label} at {labels.get(label)}, the fixtures expect {place}")


def write_cell(folder, name, source, netlist, changes):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    source_name = top.name

    # flatten, keeping only the cell's own labels, not the devices' terminal labels
    own = {}
    for index in layout.layer_indexes():
        own[index] = [shape.text for shape in top.shapes(index).each() if shape.is_text()]
    layout.flatten(top, -1, True)
    for index, texts in own.items():
        shapes = top.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(shape)
        for text in texts:
            shapes.insert(text)
    top.name = name

    for change in changes:
        apply(layout, top, change)
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    print(f"make_fixtures: wrote {path}")

    # the port list comes from a copy of the source cell's netlist
    with open(netlist) as handle:
        text = handle.read()
    renamed, count = re.subn(rf"^\.subckt\s+{re.escape(source_name)}\b", f".subckt {name}", text, flags=re.M)
    if count != 1:
        raise SystemExit(f"make_fixtures: {netlist} has no .subckt {source_name}")
    with open(os.path.join(folder, f"{name}.spice"), "w") as handle:
        handle.write(renamed)


def write_odd_files(folder):
    # a file that is not GDS
    path = os.path.join(folder, "garbled.gds")
    with open(path, "w") as handle:
        handle.write("not a GDS stream\n")
    print(f"make_fixtures: wrote {path}")

    # two top cells
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layer_index(layout, "prBoundary")).insert(db.DBox(0, 0, 0.48, 5.04))
    path = os.path.join(folder, "two_tops.gds")
    layout.write(path)
    print(f"make_fixtures: wrote {path}")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: make_fixtures.py BUILT_GDS_FOLDER OUT_FOLDER")
    built, folder = sys.argv[1:]
    sources = {key: os.path.join(built, name) for key, name in SOURCES.items()}
    missing = [path for path in sources.values() if not os.path.isfile(path)]
    if missing:
        raise SystemExit(f"make_fixtures: {', '.join(missing)} missing; run make first")
    for key, path in sources.items():
        check_anchors(key, path)
    os.makedirs(folder, exist_ok=True)

    for name, source, changes in FIXTURES:
        netlist = os.path.join(CELLS, f"{os.path.splitext(SOURCES[source])[0]}.spice")
        write_cell(folder, name, sources[source], netlist, changes)
    write_odd_files(folder)


if __name__ == "__main__":
    main()
