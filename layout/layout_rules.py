import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LU_DISTANCE = 20.0
CIRCLE_POINTS = 256

# name, metal, space, width a line must exceed, parallel run it must exceed
WIDE_RULES = [("m1_e", "Metal1", 0.22, 0.3, 1.0), ("m1_f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_RULES += [(f"m{number}_e", f"Metal{number}", 0.24, 0.39, 1.0),
                   (f"m{number}_f", f"Metal{number}", 0.6, 10.0, 10.0)]
WIDE_RULES.append(("tm2_br", "TopMetal2", 5.0, 5.0, 50.0))


class RuleError(Exception):
    pass


def layer_map_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read layer map {path}: {error}")
    layers = {}
    for entry in tree.iter("properties"):
        match = re.match(r"(\d+)/(\d+)", entry.findtext("source", ""))
        if entry.findtext("name") and match:
            layers[entry.findtext("name")] = (int(match[1]), int(match[2]))
    return layers


class Shapes:
    def __init__(self, gds, top_name, layers):
        if not os.path.isfile(gds):
            raise RuleError(f"no such GDS: {gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except RuntimeError as error:
            raise RuleError(f"cannot read {gds}: {error}")
        if top_name:
            self.top = self.layout.cell(top_name)
            if self.top is None:
                raise RuleError(f"no cell {top_name} in {gds}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise RuleError(f"{gds} has {len(tops)} top cells, name one")
            self.top = tops[0]
        if self.top.bbox().empty():
            raise RuleError(f"cell {self.top.name} in {gds} is empty")
        self.layers = layers
        self.dbu = self.layout.dbu

    def __call__(self, name):
        if name not in self.layers:
            raise RuleError(f"layer {name} is not in the layer map")
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def units(self, microns):
        return round(microns / self.dbu)


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, radius):
    # everything within radius of a tie, built from edge sweeps and a disk on every
    # convex corner because Region.minkowski_sum takes minutes on a large tie ring
    disk = circle(radius)
    corners = ties.corners_dots(-180, 0, False, False)
    disks = db.Region([disk.moved(dot.p1.x, dot.p1.y) for dot in corners.each()])
    return ties + ties.edges().extended(0, 0, radius, radius, False) + disks


def lu_b(shapes):
    # n+ area and substrate as in the kit's deck, but a tie must also hold a contact
    digisub = shapes("DigiSub.drawing")
    pwell = (db.Region(shapes.top.bbox()) - shapes("PWell.block") - shapes("NWell.drawing")
             - (digisub - digisub.sized(-shapes.units(0.001))))
    activ = shapes("Activ.drawing")
    psd = shapes("pSD.drawing")
    nplus = ((activ - psd - shapes("nSD.block")) & pwell).merged()
    ties = (activ & psd & pwell).merged().overlapping(shapes("Cont.drawing"))
    if nplus.is_empty():
        return "lu_b: 0 violations (no N+ area)", True
    if ties.is_empty():
        return f"lu_b: {nplus.count()} violations (no substrate tie)", False

    def beyond(radius):
        return nplus - reach(ties, radius)

    limit = shapes.units(LU_DISTANCE)
    far = beyond(limit).merged()

    # worst distance by bisection, to one database unit
    if far.is_empty():
        low, high = 0, limit
    else:
        span = (nplus + ties).bbox()
        low, high = limit, limit + span.width() + span.height()
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    worst = high * shapes.dbu
    return f"lu_b: {far.count()} violations (worst {worst:.3f} um)", far.is_empty()


def wide_space(shapes, name, metal, space, width, run):
    lines = shapes(f"{metal}.drawing")
    drawn = lines
    if metal == "TopMetal2":
        drawn = lines - shapes("IND.drawing")
    half = shapes.units(width / 2)
    wide = drawn.sized(-half).sized(half)
    pairs = lines.separation_check(wide, shapes.units(space), metrics=db.Region.Projection,
                                   min_projection=shapes.units(run) + 1)
    count = pairs.polygons().merged().count()
    if count == 0:
        return f"{name}: 0 violations", True
    worst = min(pair.distance() for pair in pairs.each()) * shapes.dbu
    return f"{name}: {count} violations (worst {worst:.3f} um)", False


def main(arguments):
    if len(arguments) not in (1, 2):
        raise RuleError("usage: layout_rules.py GDS [TOPCELL]")
    layers = read_layer_map(layer_map_path())
    shapes = Shapes(arguments[0], arguments[1] if len(arguments) == 2 else None, layers)
    results = [lu_b(shapes)]
    results += [wide_space(shapes, *rule) for rule in WIDE_RULES]
    for line, _ in results:
        print(line)
    passed = all(ok for _, ok in results)
    print("layout rules:", "PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        sys.exit(2)
