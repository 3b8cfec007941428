import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# RULES (um)
LATCHUP_DISTANCE = 20.0
WIDE_RULES = [
    # layers, wider than, run above, space at least
    (["Metal1"], 0.30, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]
NEEDED_IN_LAYOUT = ["Activ", "Metal1"]
CIRCLE_POINTS = 64


class RuleError(Exception):
    pass


def layer_table(path):
    """Drawing layers of the kit's layer properties file: name -> (layer, datatype)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read the layer table {path}: {error}") from error
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source and name.group(1).endswith(".drawing"):
            table[name.group(1)[:-len(".drawing")]] = (int(source.group(1)), int(source.group(2)))
    return table


def default_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def load(gds, cell_name=None):
    layout = db.Layout()
    try:
        if not Path(gds).is_file():
            raise RuleError(f"no layout file {gds}")
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{gds} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{gds} has {len(tops)} top cells; name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, table, name):
    if name not in table:
        raise RuleError(f"the layer table has no {name}.drawing")
    index = layout.find_layer(*table[name])
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def latchup(layout, cell, table):
    """LU.b: every part of N+ active outside an NWell lies within 20 um of a substrate tie."""
    active = region(layout, cell, table, "Activ")
    psd = region(layout, cell, table, "pSD")
    well = region(layout, cell, table, "NWell")
    nplus = active - psd - well
    ties = (active & psd) - well
    um = 1 / layout.dbu

    # The reach of the ties is grown by a polygon inscribed in a 20 um circle,
    # so a point just beyond 20 um is never passed; one within 20 um by
    # less than 0.03 um can be flagged.
    radius = LATCHUP_DISTANCE * um
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(db.Region(polygon).minkowski_sum(circle))
    reach.insert(ties)
    reach.merge()
    far = nplus - reach
    return [f"LU.b: N+ active at {box_um(p.bbox(), layout.dbu)} lies more than {LATCHUP_DISTANCE:g} um from a substrate tie"
            for p in far.each()]


def wide_spacing(layout, cell, table):
    """Space beside a wide line over a long parallel run."""
    found = []
    um = 1 / layout.dbu
    for names, wider, run, space in WIDE_RULES:
        for name in names:
            metal = region(layout, cell, table, name)
            if metal.is_empty():
                continue
            half = int(math.floor(wider * um / 2)) + 1     # strictly wider than the bound
            wide = metal.sized(-half).sized(half) & metal
            edges = wide.edges() & metal.edges()
            pairs = edges.separation_check(metal.edges(), round(space * um), False, db.Metrics.Projection,
                                           None, round(run * um) + 1, None)
            for pair in pairs.each():
                found.append(f"{name}: {pair.distance() / um:.3f} um beside a line wider than {wider:g} um "
                             f"over a run above {run:g} um (at least {space:g} um) at "
                             f"{box_um(pair.bbox(), layout.dbu)}")
    return found


def box_um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check(gds, cell_name=None, table_path=None):
    table = layer_table(table_path or default_table())
    for name in ["Activ", "pSD", "NWell", "TopMetal2"] + [f"Metal{k}" for k in range(1, 6)]:
        if name not in table:
            raise RuleError(f"the layer table has no {name}.drawing")
    layout, cell = load(gds, cell_name)
    for name in NEEDED_IN_LAYOUT:
        index = layout.find_layer(*table[name])
        if index is None or cell.bbox_per_layer(index).empty():
            raise RuleError(f"{cell.name} has nothing on {name} {table[name][0]}/{table[name][1]}")
    return cell.name, latchup(layout, cell, table) + wide_spacing(layout, cell, table)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of the IHP SG13G2 rules, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--layers", help="the kit's .lyp layer table (default: under PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        name, violations = check(args.gds, args.cell, args.layers)
    except RuleError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2
    for line in violations:
        print(line)
    print(f"kit_rules: {name}: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
