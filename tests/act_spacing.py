#!/usr/bin/env python3
# smallest Activ spacing

import argparse
import os
import sys

import klayout.db as db

ACTIV = (1, 0)


def measure(layout, cell):
    """Smallest Activ space or notch in the flattened cell, in um, with
    the place it occurs; None if no two Activ edges face each other."""
    index = layout.find_layer(*ACTIV)
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    box = region.bbox()

    # Measure up to the cell size, so that every spacing is found. The
    # metric is euclidian like Act.b in the kit's deck, so corners that
    # come closer than the rule count too.
    reach = max(box.width(), box.height()) + 1
    pairs = region.space_check(reach, False, db.Metrics.Euclidian)
    smallest = None
    where = None
    for pair in pairs.each():
        distance = pair.distance()
        if smallest is None or distance < smallest:
            smallest = distance
            where = pair.bbox().center()
    if smallest is None:
        return None, None
    return smallest * layout.dbu, (where.x * layout.dbu, where.y * layout.dbu)


def check(path, rule):
    """Print one line per top cell of PATH; return the problems found."""
    if not os.path.isfile(path):
        return [f"{path}: GDS file missing"]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return [f"{path}: cannot read GDS: {error}"]
    tops = layout.top_cells()
    if not tops:
        return [f"{path}: no cells"]

    problems = []
    index = layout.find_layer(*ACTIV)
    for cell in tops:
        name = f"{path}: {cell.name}"
        if index is None or db.Region(cell.begin_shapes_rec(index)).is_empty():
            print(f"{cell.name} min_activ_space_um=none")
            problems.append(f"{name}: no Activ ({ACTIV[0]}/{ACTIV[1]}) shapes")
            continue
        smallest, where = measure(layout, cell)
        if smallest is None:
            print(f"{cell.name} min_activ_space_um=none")
            problems.append(f"{name}: no two Activ shapes face each other, so no spacing to measure")
            continue
        print(f"{cell.name} min_activ_space_um={smallest:.4f}")
        place = f"at ({where[0]:.3f}, {where[1]:.3f})"
        if smallest < rule - 1e-6:
            problems.append(f"{name}: smallest Activ spacing {smallest:.4f} um {place} is under the rule {rule} um")
        elif smallest > rule + 1e-6:
            problems.append(f"{name}: smallest Activ spacing {smallest:.4f} um {place} is above the rule {rule} um, "
                            "so no spacing sits at the rule")
    return problems


def main():
    parser = argparse.ArgumentParser(description="Check that the smallest Activ spacing of each GDS top cell is exactly the rule.")
    parser.add_argument("--rule", type=float, required=True, help="Activ spacing rule in um (Act_b)")
    parser.add_argument("gds", nargs="+", help="GDS files")
    arguments = parser.parse_args()
    if arguments.rule <= 0:
        parser.error(f"--rule must be positive, got {arguments.rule}")

    problems = []
    for path in arguments.gds:
        problems += check(path, arguments.rule)
    for problem in problems:
        print(f"act_spacing: FAIL {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"act_spacing: every cell has its smallest Activ spacing at {arguments.rule} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
