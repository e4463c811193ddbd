#!/usr/bin/env python3
# slice template check

import argparse
import os
import re
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Metal1": (8, 0),
    "Metal1 pin": (8, 2),
    "Metal1 text": (8, 25),
    "Metal2": (10, 0),
    "Metal2 pin": (10, 2),
    "Metal2 text": (10, 25),
    "NWell": (31, 0),
    "pSD": (14, 0),
    "prBoundary": (189, 4),
}

NUMBERS = (
    "pitch", "site", "rail_width", "pad_width", "pad_height", "track_width",
    "ptap_bottom", "ptap_top", "vsub_track_y", "psd_low", "clock_track_y", "clock_inset",
    "nwell_y", "psd_high", "ntap_bottom", "ntap_top", "vnw_track_y", "pin_grid",
)
POSITIVE = ("pitch", "site", "rail_width", "pad_width", "pad_height", "track_width", "pin_grid")
GUARDS = ("m2track",)
SUPPLIES = ("VDD", "VSS")
GUARD_NETS = ("VSUB", "VNW")

LINE = re.compile(r"set slice\(([A-Za-z_][A-Za-z0-9_]*)\) (.*)$")
WORD = re.compile(r"[^\s{}\[\]$\"\\;]+$")
DECIMAL = re.compile(r"-?[0-9]+(\.[0-9]+)?$")

# tolerance in um
EPS = 1e-6


class TemplateError(Exception):
    pass


class CellError(Exception):
    pass


def um(value):
    text = f"{value:.3f}"
    if abs(float(text) - value) > 1e-7:
        text = f"{value:.6f}".rstrip("0")
    if text.startswith("-") and float(text) == 0:
        text = text[1:]
    return text


def same(a, b):
    return abs(a - b) < EPS


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


# template file

def parse_value(path, number, key, value):
    if value.startswith("{"):
        if not value.endswith("}") or value.count("{") != 1 or value.count("}") != 1:
            raise TemplateError(f'{path}:{number}: {key} value "{value}" is not a closed list')
        words = value[1:-1].split()
    elif WORD.match(value):
        words = None
    else:
        raise TemplateError(f'{path}:{number}: {key} value "{value}" is not a single word')

    # check the values this checker uses
    if key in NUMBERS:
        if words is not None or not DECIMAL.match(value):
            raise TemplateError(f'{path}:{number}: {key} value "{value}" is not a number')
        if key in POSITIVE and float(value) <= 0:
            raise TemplateError(f'{path}:{number}: {key} value "{value}" must be positive')
        return float(value)
    if key == "pin_tracks":
        words = [value] if words is None else words
        if not words:
            raise TemplateError(f'{path}:{number}: pin_tracks value "{value}" is an empty list')
        for word in words:
            if not DECIMAL.match(word):
                raise TemplateError(f'{path}:{number}: pin track "{word}" in "{value}" is not a number')
        return sorted(float(word) for word in words)
    if key == "guard" and value not in GUARDS:
        raise TemplateError(f'{path}:{number}: guard value "{value}" is not a known style ({", ".join(GUARDS)})')
    return value


def read_template(path):
    if not os.path.isfile(path):
        raise TemplateError(f"{path}: template file missing")
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: cannot read the template: {error}")

    # parse one "set slice(KEY) VALUE" a line
    template = {}
    lines_of = {}
    for number, text in enumerate(lines, 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = LINE.match(stripped)
        if not match:
            raise TemplateError(f'{path}:{number}: not a "set slice(KEY) VALUE" line: {stripped}')
        key = match.group(1)
        if key in template:
            raise TemplateError(f"{path}:{number}: {key} is set again (first on line {lines_of[key]})")
        template[key] = parse_value(path, number, key, match.group(2).strip())
        lines_of[key] = number

    # require every key this checker uses
    for key in NUMBERS + ("pin_tracks", "guard"):
        if key not in template:
            raise TemplateError(f"{path}: no value for {key}")
    return template


# geometry

class Cell:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise CellError(f"{path}: GDS file missing")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CellError(f"{path}: cannot read GDS: {error}")
        tops = self.layout.top_cells()
        if not tops:
            raise CellError(f"{path}: no cell in the GDS")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise CellError(f"{path}: {len(tops)} top cells ({names}), expected one")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self.findings = []

    def units(self, value):
        return int(round(value / self.dbu))

    def microns(self, value):
        return value * self.dbu

    def region(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    # Only the cell's own labels count, because the device subcells label
    # their terminals on Metal1 too.
    def texts(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        found = []
        for shape in self.top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, shape.text.x, shape.text.y))
        return found

    def find(self, text):
        self.findings.append(text)
        print(f"{self.name}: {text}", flush=True)


def span_text(cell, start, end):
    return f"x {um(cell.microns(start))} to {um(cell.microns(end))} um"


def profile(region, probe, low, high):
    """Slabs (x0, x1, bottom, top) in database units of the runs of REGION
    that cross y = PROBE between x LOW and HIGH."""
    line = db.Region(db.Box(low, probe, high, probe + 1))
    crossing = region.overlapping(line)
    if crossing.is_empty():
        return []
    cuts = {low, high}
    for polygon in crossing.each():
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        cuts.update(point.x for point in points if low < point.x < high)
    frame = crossing.bbox()
    cuts = sorted(cuts)

    slabs = []
    for x0, x1 in zip(cuts, cuts[1:]):
        pieces = crossing & db.Region(db.Box(x0, frame.bottom - 1, x1, frame.top + 1))
        for piece in pieces.each():
            box = piece.bbox()
            if box.bottom <= probe and box.top >= probe + 1:
                slabs.append((x0, x1, box.bottom, box.top))
                break
    return slabs


def intervals(slabs):
    joined = []
    for x0, x1, _, _ in slabs:
        if joined and joined[-1][1] == x0:
            joined[-1][1] = x1
        else:
            joined.append([x0, x1])
    return joined


def edge_finding(cell, label, edge, slabs, index, expected, pick, whole):
    """PICK is min or max to take the bar where it is narrowest, or None to
    report the lowest and highest wrong values."""
    values = [slab[index] for slab in slabs]
    if pick is not None:
        chosen = [pick(values)]
    else:
        wrong = [value for value in values if not same(cell.microns(value), expected)]
        chosen = sorted({min(wrong), max(wrong)}) if wrong else []
    for value in chosen:
        drawn = cell.microns(value)
        if same(drawn, expected):
            continue
        where = [slab for slab in slabs if slab[index] == value]
        start, end = where[0][0], where[-1][1]
        text = f"{label} {edge} edge at {um(drawn)} um, template {um(expected)} um"
        if (start, end) != whole:
            text += f" ({span_text(cell, start, end)})"
        cell.find(text)


def check_bar(cell, region, label, bottom, top, left, right, exact_ends, strict, probe=None):
    """Check a horizontal bar from LEFT to RIGHT and BOTTOM to TOP in um.
    Without EXACT_ENDS the bar need only cover LEFT to RIGHT. A bar that is
    not STRICT is measured where it is narrowest, so that wires may join it.
    A BOTTOM of None is not checked."""
    if probe is None:
        probe = (bottom + top) / 2.0
    line = cell.units(probe)
    if cell.microns(line) > probe + EPS:
        line -= 1
    low, high = cell.units(left), cell.units(right)
    frame = region.bbox()
    reach_low = min(low, frame.left) - 1 if not region.is_empty() else low - 1
    reach_high = max(high, frame.right) + 1 if not region.is_empty() else high + 1
    slabs = profile(region, line, reach_low, reach_high)
    runs = intervals(slabs)
    if not runs:
        cell.find(f"{label} missing, nothing at y {um(cell.microns(line))} um (template x {um(left)} to {um(right)} um)")
        return

    # compare the ends along the bar
    if exact_ends:
        runs_inside = [run for run in runs if run[1] > low and run[0] < high] or runs
        first, last = runs_inside[0][0], runs_inside[-1][1]
        if first != low:
            cell.find(f"{label} left end at {um(cell.microns(first))} um, template {um(left)} um")
        if last != high:
            cell.find(f"{label} right end at {um(cell.microns(last))} um, template {um(right)} um")
        for before, after in zip(runs_inside, runs_inside[1:]):
            cell.find(f"{label} broken from {span_text(cell, before[1], after[0])}, template one piece")
    else:
        covered = low
        for start, end in runs + [[high, high]]:
            if start > covered and covered < high:
                cell.find(f"{label} missing from {span_text(cell, covered, min(start, high))}, "
                          f"template x {um(left)} to {um(right)} um")
            covered = max(covered, end)
            if covered >= high:
                break

    # compare the edges within the span
    inside = [(max(x0, low), min(x1, high), b, t) for x0, x1, b, t in slabs if x1 > low and x0 < high]
    if not inside:
        return
    whole = (inside[0][0], inside[-1][1])
    if bottom is not None:
        edge_finding(cell, label, "bottom", inside, 2, bottom, None if strict else max, whole)
    edge_finding(cell, label, "top", inside, 3, top, None if strict else min, whole)


def box_text(cell, box):
    return (f"x {um(cell.microns(box.left))} to {um(cell.microns(box.right))} um, "
            f"y {um(cell.microns(box.bottom))} to {um(cell.microns(box.top))} um")


# items

def check_boundary(cell, template):
    boundary = cell.region("prBoundary")
    if boundary.is_empty():
        cell.find("prBoundary (189/4) missing, template a box from 0,0")
        return None
    if boundary.count() != 1 or not boundary[0].is_box():
        cell.find(f"prBoundary is {plural(boundary.count(), 'shape')} and not one box, template a box from 0,0")
    box = boundary.bbox()
    left, bottom = cell.microns(box.left), cell.microns(box.bottom)
    right, height = cell.microns(box.right), cell.microns(box.height())
    width = cell.microns(box.width())
    if not same(left, 0):
        cell.find(f"prBoundary left edge at {um(left)} um, template 0.000 um")
    if not same(bottom, 0):
        cell.find(f"prBoundary bottom edge at {um(bottom)} um, template 0.000 um")
    if not same(height, template["pitch"]):
        cell.find(f"prBoundary height {um(height)} um, template pitch {um(template['pitch'])} um")
    sites = width / template["site"]
    whole = round(sites)
    if whole < 1 or abs(sites - whole) * template["site"] > EPS:
        nearest = max(whole, 1) * template["site"]
        cell.find(f"prBoundary width {um(width)} um, template a whole number of {um(template['site'])} um sites "
                  f"(nearest {um(nearest)} um)")
    return right, width, height, whole


def check_rails(cell, template, width):
    metal1 = cell.region("Metal1")
    half = template["rail_width"] / 2.0
    for name, y in (("VSS", 0.0), ("VDD", template["pitch"])):
        check_bar(cell, metal1, f"Metal1 {name} rail", y - half, y + half, 0.0, width, True, False)


# Ports of a cell from the .subckt line of its netlist.
def read_ports(folder, name):
    path = os.path.join(folder, f"{name}.spice")
    if not os.path.isfile(path):
        raise CellError(f"{path}: netlist missing, the port list of {name} comes from it")
    with open(path) as handle:
        lines = handle.read().split("\n")
    records = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and records:
            records[-1] = (records[-1][0], records[-1][1] + " " + line[1:])
        else:
            records.append((number, line))
    for number, line in records:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            if not ports:
                raise CellError(f"{path}:{number}: .subckt {name} has no ports")
            return ports
    raise CellError(f"{path}: no .subckt {name}")


def pin_boxes(cell, layer):
    index = cell.layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    return [shape.bbox() for shape in cell.top.shapes(index).each() if not shape.is_text()]


def holders_of(boxes, x_units, y_units):
    return [number for number, pin in enumerate(boxes)
            if pin.left <= x_units <= pin.right and pin.bottom <= y_units <= pin.top]


# Every port carries a label on a pin shape of its layer: VSUB and VNW on
# Metal2, the others on Metal1. Other labels name inner nodes for probing.
def check_pins(cell, template, ports, width):
    metal1 = cell.region("Metal1")
    frame = metal1.bbox()
    grid = template["pin_grid"]
    half_width = template["pad_width"] / 2.0
    half_height = template["pad_height"] / 2.0
    inner = []
    for metal in ("Metal1", "Metal2"):
        boxes = pin_boxes(cell, f"{metal} pin")
        labelled = set()
        for name, x_units, y_units in cell.texts(f"{metal} text"):
            holders = holders_of(boxes, x_units, y_units)
            labelled.update(holders)
            if name not in ports:
                if holders:
                    cell.find(f"{metal} label {name} lies on a pin shape but {name} is no port of the cell")
                else:
                    inner.append(name)
        for number, pin in enumerate(boxes):
            if number not in labelled:
                cell.find(f"{metal} pin shape at {box_text(cell, pin)} has no label")

    for port in ports:
        metal = "Metal2" if port in GUARD_NETS else "Metal1"
        layer = LAYERS[f"{metal} pin"]
        boxes = pin_boxes(cell, f"{metal} pin")
        places = [(x, y, holders_of(boxes, x, y)) for name, x, y in cell.texts(f"{metal} text") if name == port]
        places = [place for place in places if place[2]]
        if not places:
            cell.find(f"port {port} has no {metal} label on a pin shape ({layer[0]}/{layer[1]})")
            continue
        if len(places) > 1:
            cell.find(f"port {port} has {len(places)} {metal} labels on pin shapes, template one")
        x_units, y_units, holders = places[0]
        if len(holders) > 1:
            cell.find(f"port {port} label lies on {len(holders)} pin shapes, template one")
        shape = boxes[holders[0]]
        x, y = cell.microns(x_units), cell.microns(y_units)

        # check guard track pins against their tracks
        if port in GUARD_NETS:
            key = "vsub_track_y" if port == "VSUB" else "vnw_track_y"
            track = template[key]
            half = template["track_width"] / 2.0
            for edge, drawn, wanted in (
                    ("left", shape.left, 0.0), ("right", shape.right, width),
                    ("bottom", shape.bottom, track - half), ("top", shape.top, track + half)):
                if not same(cell.microns(drawn), wanted):
                    cell.find(f"Metal2 pin {port} pin shape {edge} edge at {um(cell.microns(drawn))} um, "
                              f"template {um(wanted)} um")
            continue
        if port in SUPPLIES:
            continue
        label = f"Metal1 pin {port}"

        # check the label against the pin grid and tracks
        nearest_x = round(x / grid) * grid
        if not same(x, nearest_x):
            cell.find(f"{label} label x at {um(x)} um, template {um(nearest_x)} um (pin grid {um(grid)} um)")
        nearest_y = min(template["pin_tracks"], key=lambda track: (abs(track - y), track))
        if not same(y, nearest_y):
            cell.find(f"{label} label y at {um(y)} um, template {um(nearest_y)} um (nearest pin track)")

        # check the pin shape against the pad around the label
        for edge, drawn, wanted in (
                ("left", shape.left, x - half_width), ("right", shape.right, x + half_width),
                ("bottom", shape.bottom, y - half_height), ("top", shape.top, y + half_height)):
            if not same(cell.microns(drawn), wanted):
                cell.find(f"{label} pin shape {edge} edge at {um(cell.microns(drawn))} um, template {um(wanted)} um")

        # check the Metal1 pad under the label
        across = metal1 & db.Region(db.Box(frame.left - 1, y_units, frame.right + 1, y_units + 1))
        upward = metal1 & db.Region(db.Box(x_units, frame.bottom - 1, x_units + 1, frame.top + 1))
        row = [box for box in (piece.bbox() for piece in across.each()) if box.left <= x_units < box.right]
        column = [box for box in (piece.bbox() for piece in upward.each()) if box.bottom <= y_units < box.top]
        if not row or not column:
            cell.find(f"{label} has no Metal1 under its label at ({um(x)}, {um(y)}) um, "
                      f"template a {um(template['pad_width'])} x {um(template['pad_height'])} um pad")
            continue
        pad = db.Box(cell.units(x - half_width), cell.units(y - half_height),
                     cell.units(x + half_width), cell.units(y + half_height))
        edges = (
            ("left", cell.microns(row[0].left), x - half_width, lambda drawn, wanted: drawn <= wanted + EPS),
            ("right", cell.microns(row[0].right), x + half_width, lambda drawn, wanted: drawn >= wanted - EPS),
            ("bottom", cell.microns(column[0].bottom), y - half_height, lambda drawn, wanted: drawn <= wanted + EPS),
            ("top", cell.microns(column[0].top), y + half_height, lambda drawn, wanted: drawn >= wanted - EPS),
        )
        short = False
        for edge, drawn, wanted, covers in edges:
            if not covers(drawn, wanted):
                cell.find(f"{label} pad {edge} edge at {um(drawn)} um, template {um(wanted)} um")
                short = True
        gaps = db.Region(pad) - metal1
        if not short and not gaps.is_empty():
            cell.find(f"{label} pad not covered at {box_text(cell, gaps.bbox())}, "
                      f"template a {um(template['pad_width'])} x {um(template['pad_height'])} um pad")
    return inner


def check_nwell(cell, template, width):
    nwell = cell.region("NWell")
    bottom, top = template["nwell_y"], template["pitch"]
    check_bar(cell, nwell, "NWell", bottom, top, 0.0, width, False, True)

    # report NWell apart from the well
    probe = cell.units((bottom + top) / 2.0)
    well = nwell.overlapping(db.Region(db.Box(cell.units(0.0), probe, cell.units(width), probe + 1)))
    for polygon in (nwell - well).each():
        box = polygon.bbox()
        lowest = cell.microns(box.bottom)
        cell.find(f"NWell shape apart from the well at {box_text(cell, box)}, "
                  f"lowest edge at {um(lowest)} um, template {um(bottom)} um")


def check_psd(cell, template, width):
    psd = cell.region("pSD")
    nwell_y = cell.units(template["nwell_y"])
    probe = (template["ptap_bottom"] + template["ptap_top"]) / 2.0
    check_bar(cell, psd, "pSD over the ptap1 strip", None, template["psd_low"], 0.0, width, False, True, probe)

    # sort the other pSD by the NWell edge
    line = cell.units(probe)
    strip = psd.overlapping(db.Region(db.Box(cell.units(0.0), line, cell.units(width), line + 1)))
    devices = []
    for polygon in (psd - strip).each():
        box = polygon.bbox()
        if box.bottom < nwell_y:
            cell.find(f"pSD below the NWell edge apart from the ptap1 strip at {box_text(cell, box)}, "
                      f"template none between y {um(template['psd_low'])} and {um(template['nwell_y'])} um")
        else:
            devices.append(box)
    if not devices:
        cell.find(f"pSD over the PMOS devices missing, nothing above the NWell edge "
                  f"(template top edge {um(template['psd_high'])} um)")
    for box in devices:
        drawn = cell.microns(box.top)
        if not same(drawn, template["psd_high"]):
            cell.find(f"pSD over the PMOS devices top edge at {um(drawn)} um, template {um(template['psd_high'])} um "
                      f"(shape from {span_text(cell, box.left, box.right)})")


def check_guards(cell, template, width):
    activ = cell.region("Activ")
    check_bar(cell, activ, "Activ ptap1 strip", template["ptap_bottom"], template["ptap_top"], 0.0, width, True, True)
    check_bar(cell, activ, "Activ ntap1 strip", template["ntap_bottom"], template["ntap_top"], 0.0, width, True, True)
    metal2 = cell.region("Metal2")
    half = template["track_width"] / 2.0
    for name, key in (("VSUB", "vsub_track_y"), ("VNW", "vnw_track_y")):
        y = template[key]
        check_bar(cell, metal2, f"Metal2 {name} guard track", y - half, y + half, 0.0, width, True, False)


def check_clock(cell, template, width):
    metal2 = cell.region("Metal2")
    y = template["clock_track_y"]
    half = template["track_width"] / 2.0
    band = db.Region(db.Box(cell.units(0.0), cell.units(y - half), cell.units(width), cell.units(y + half)))
    inside = metal2.overlapping(band)

    # check a free band
    if inside.is_empty():
        for polygon in metal2.interacting(band).each():
            touch = polygon.bbox() & band.bbox()
            if touch.height() == 0:
                place = f"from {span_text(cell, touch.left, touch.right)} at y {um(cell.microns(touch.bottom))} um"
            else:
                place = f"at {box_text(cell, touch)}"
            cell.find(f"Metal2 touches the free clock band {place}, "
                      f"template no Metal2 from y {um(y - half)} to {um(y + half)} um")
        return "no clock track"

    # check the clock track
    inset = template["clock_inset"]
    check_bar(cell, metal2, "Metal2 clock track", y - half, y + half, inset, width - inset, True, False)
    line = cell.units(y)
    track = inside.overlapping(db.Region(db.Box(cell.units(0.0) - 1, line, cell.units(width) + 1, line + 1)))
    for polygon in (inside - track).each():
        cell.find(f"Metal2 in the clock band apart from the track at {box_text(cell, polygon.bbox() & band.bbox())}, "
                  f"template one track at y {um(y)} um")
    return "clock track"


def check_cell(path, template, netlists):
    cell = Cell(path)
    ports = read_ports(netlists, cell.name)
    print(f"template_check: checking {cell.name} from {path}", flush=True)
    boundary = check_boundary(cell, template)
    if boundary is None:
        print(f"{cell.name}: FAIL, {plural(len(cell.findings), 'finding')}, no boundary to measure the rest against",
              flush=True)
        return False
    right, width, height, sites = boundary
    check_rails(cell, template, right)
    inner = check_pins(cell, template, ports, right)
    check_nwell(cell, template, right)
    check_psd(cell, template, right)
    check_guards(cell, template, right)
    clock = check_clock(cell, template, right)
    summary = f"{um(width)} x {um(height)} um, {sites} sites, {clock}"
    if inner:
        summary += f", inner labels {' '.join(sorted(inner))}"
    if cell.findings:
        print(f"{cell.name}: FAIL, {plural(len(cell.findings), 'finding')} ({summary})", flush=True)
        return False
    print(f"{cell.name}: PASS ({summary})", flush=True)
    return True


def main():
    parser = argparse.ArgumentParser(description="Check cell GDS files against the recorded slice template.")
    parser.add_argument("--template", required=True, help="recorded template (template/slice.tcl)")
    parser.add_argument("--cells", required=True, help="folder of the cell netlists (CELL.spice), for the port lists")
    parser.add_argument("gds", nargs="+", help="cell GDS files")
    arguments = parser.parse_args()

    try:
        template = read_template(arguments.template)
    except TemplateError as error:
        print(f"template_check: FAIL {error}", flush=True)
        return 1
    print(f"template_check: template {arguments.template}, pitch {um(template['pitch'])} um, "
          f"site {um(template['site'])} um", flush=True)

    failed = []
    for path in arguments.gds:
        try:
            passed = check_cell(path, template, arguments.cells)
        except CellError as error:
            print(f"template_check: FAIL {error}", flush=True)
            passed = False
        if not passed:
            failed.append(path)
    if failed:
        print(f"template_check: {len(failed)} of {plural(len(arguments.gds), 'cell')} failed", flush=True)
        return 1
    print(f"template_check: {plural(len(arguments.gds), 'cell')} checked, all match the template", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
