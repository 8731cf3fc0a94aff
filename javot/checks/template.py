"""Template check: each cell's GDS against the row, rails, implant profile, diffusion budget, devices and pins."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..rules import LIBRARY, RULES, RuleError, library, load

PROFILE_LAYERS = ("nwell", "nsdm", "psdm", "areaid_standardc")


class Drawing:
    """One cell of a GDS, measured in database units."""

    def __init__(self, layout, cell, rules):
        self.layout, self.cell, self.rules = layout, cell, rules
        self.dbu = layout.dbu

    def layer(self, name):
        if name not in self.rules["layers"]:
            raise RuleError(f"layers.{name}: not in the rule table")
        return self.layout.find_layer(*self.rules["layers"][name])

    def region(self, name):
        layer = self.layer(name)
        return db.Region() if layer is None else db.Region(self.cell.begin_shapes_rec(layer))

    def texts(self, name):
        layer = self.layer(name)
        return [] if layer is None else list(db.Texts(self.cell.begin_shapes_rec(layer)).each())

    def units(self, value):
        return int(round(value / self.dbu))

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def area(self, region):
        return f"{region.area() * self.dbu ** 2:.4f} um2"

    def span(self, box):
        return f"x {self.um(box.left)}..{self.um(box.right)} y {self.um(box.bottom)}..{self.um(box.top)}"


# OUTLINE
def outline(drawing):
    """The prBoundary box and the reasons it fails; the box is None when there is no boundary."""
    row = drawing.rules["row"]
    boundary = drawing.region("boundary")
    if boundary.is_empty():
        return None, ["layers.boundary: no prBoundary shape"]
    box = boundary.bbox()
    reasons = []
    if boundary.count() != 1 or not boundary.is_box() or box.left != 0 or box.bottom != 0:
        reasons.append(f"layers.boundary: prBoundary is {boundary.count()} shapes over {drawing.span(box)}, "
                       "not one rectangle at the origin")
    if box.height() != drawing.units(row["height"]):
        reasons.append(f"row.height: prBoundary {drawing.um(box.height())} high, not {row['height']}")
    site = drawing.units(row["site_width"])
    if box.width() <= 0 or box.width() % site:
        reasons.append(f"row.site_width: prBoundary {drawing.um(box.width())} wide, "
                       f"{box.width() / site:.3f} sites of {row['site_width']}")
    difference = drawing.region("areaid_standardc") ^ db.Region(box)
    if not difference.is_empty():
        reasons.append(f"layers.areaid_standardc: differs from prBoundary by {drawing.area(difference)}")
    return box, reasons


# RAILS
def rails(drawing, width, height):
    reasons = []
    for key, layer in (("met1_width", "met1"), ("li1_width", "li1")):
        half = drawing.units(drawing.rules["rails"][key] / 2)
        drawn = drawing.region(layer)
        for net, y in (("VGND", 0), ("VPWR", height)):
            bare = db.Region(db.Box(0, y - half, width, y + half)) - drawn
            if not bare.is_empty():
                reasons.append(f"rails.{key}: {layer} leaves {drawing.area(bare)} of the {net} rail bare")
    return reasons


# IMPLANT PROFILE
def profile(drawing, kind, width):
    if kind not in drawing.rules["profile"]:
        raise RuleError(f"profile.{kind}: not in the rule table")
    bands = drawing.rules["profile"][kind]
    side = drawing.units(bands["nwell_side"])
    reasons = []
    for layer in PROFILE_LAYERS:
        left, right = (-side, width + side) if layer == "nwell" else (0, width)
        expected = db.Region()
        for bottom, top in bands[layer]:
            expected.insert(db.Box(left, drawing.units(bottom), right, drawing.units(top)))
        difference = drawing.region(layer) ^ expected
        if not difference.is_empty():
            reasons.append(f"profile.{kind}.{layer}: drawn {layer} differs by {drawing.area(difference)} "
                           f"over {drawing.span(difference.bbox())}")
    return reasons


# DIFFUSION
def limit(drawing, key, text, measured, upper=False):
    """A reason when measured, in database units, is under the rule-table value at key, or over it when upper."""
    section, name = key.split(".")
    bound = drawing.rules[section][name]
    passed = measured > drawing.units(bound) if upper else measured < drawing.units(bound)
    return [f"{key}: {text} {drawing.um(measured)}, {'over' if upper else 'under'} {bound}"] if passed else []


def diffusion(drawing, kind, width, height):
    diff, tap, poly = drawing.region("diff"), drawing.region("tap"), drawing.region("poly")
    if kind == "fill":
        drawn = (("diff", diff), ("tap", tap), ("poly", poly))
        return [f"layers.{name}: {shapes.count()} shape(s) in a fill cell" for name, shapes in drawn if shapes.count()]
    reasons = []
    if kind == "logic" and not tap.is_empty():
        reasons.append(f"layers.tap: {tap.count()} shape(s) in a logic cell")

    if not (diff + tap).is_empty():
        box = (diff + tap).bbox()
        reasons += limit(drawing, "budget.side_margin", "diffusion to the left side", box.left)
        reasons += limit(drawing, "budget.side_margin", "diffusion to the right side", width - box.right)
    if not diff.is_empty():
        box = diff.bbox()
        reasons += limit(drawing, "budget.edge_margin", "diff to the bottom edge", box.bottom)
        reasons += limit(drawing, "budget.edge_margin", "diff to the top edge", height - box.top)

    nwell = drawing.region("nwell")
    n_diffusion, p_diffusion = diff - nwell, diff & nwell
    if not n_diffusion.is_empty():
        reasons += limit(drawing, "budget.n_top", "n diffusion top", n_diffusion.bbox().top, upper=True)
    if not p_diffusion.is_empty():
        reasons += limit(drawing, "budget.p_bottom", "p diffusion bottom", p_diffusion.bbox().bottom)
    return reasons


# DEVICES
def devices(drawing):
    device = drawing.rules["device"]
    gates = [polygon.bbox() for polygon in (drawing.region("poly") & drawing.region("diff")).each()]
    if not gates:
        return []
    reasons = []
    length = drawing.units(device["length"])
    worst = max(gates, key=lambda gate: abs(gate.width() - length))
    if abs(worst.width() - length) > 1:
        reasons.append(f"device.length: gate at {drawing.span(worst)} is {drawing.um(worst.width())} long, "
                       f"not {device['length']}")
    narrowest = min(gates, key=lambda gate: gate.height())
    reasons += limit(drawing, "device.min_width", f"gate at {drawing.span(narrowest)} width", narrowest.height())
    return reasons


# PINS
def crossings(drawing, width, height):
    """Every track crossing strictly inside the cell."""
    tracks = drawing.rules["tracks"]

    def positions(direction, end):
        start, pitch = drawing.units(tracks[direction]["offset"]), drawing.units(tracks[direction]["pitch"])
        return [value for value in range(start, end, pitch) if value > 0]

    return [db.Point(x, y) for x in positions("vertical", width) for y in positions("horizontal", height)]


def pins(drawing, entry, width, height):
    points = crossings(drawing, width, height)
    labels = drawing.texts("li1_label")
    li1 = drawing.region("li1")
    reasons, found = [], set()
    for shape in drawing.region("li1_pin").merged().each():
        for name in sorted({text.string for text in labels if shape.inside(text.position())}):
            found.add(name)
            if not any(shape.inside(point) for point in points):
                reasons.append(f"tracks: pin {name} at {drawing.span(shape.bbox())} covers no track crossing")
            bare = db.Region(shape) - li1
            if not bare.is_empty():
                reasons.append(f"layers.li1: pin {name} has {drawing.area(bare)} off li1 drawing")
    for key in ("inputs", "outputs"):
        reasons += [f"{key}: no li1 pin {name}" for name in entry[key] if name not in found]
    return reasons


# ONE CELL
def check(path, rules, cells):
    """The reasons the GDS at path fails; none when it passes."""
    path = Path(path)
    name = path.stem
    if not path.is_file():
        return [f"{path}: no such file"]
    if name not in cells:
        return [f"cell list: no cell {name}"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: unreadable GDS ({error})"]
    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        return [f"{path}: no top cell {name}"]

    entry = cells[name]
    kind = "logic" if entry["kind"] == "sequential" else entry["kind"]
    drawing = Drawing(layout, cell, rules)
    box, reasons = outline(drawing)
    if box is None:
        return reasons
    width, height = box.width(), drawing.units(rules["row"]["height"])
    reasons += rails(drawing, width, height)
    reasons += profile(drawing, kind, width)
    reasons += diffusion(drawing, kind, width, height)
    reasons += devices(drawing)
    reasons += pins(drawing, entry, width, height)
    return reasons


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rules", default=RULES, help="rule table")
    parser.add_argument("--library", default=LIBRARY, help="cell list")
    parser.add_argument("gds", nargs="+", help="one GDS per cell, named after its top cell")
    arguments = parser.parse_args(argv)

    # Every GDS still gets its own FAIL line when the tables can't be read, so no cell goes unreported.
    problem, rules, cells = None, None, None
    try:
        rules, cells = load(arguments.rules), library(arguments.library)
    except RuleError as error:
        problem = str(error)
    except (KeyError, TypeError, ValueError) as error:
        problem = f"rule table or cell list: bad or missing {error}"

    failed = False
    for path in arguments.gds:
        try:
            reasons = [problem] if problem else check(path, rules, cells)
        except RuleError as error:
            reasons = [str(error)]
        except (KeyError, TypeError, ValueError, IndexError) as error:
            reasons = [f"rule table or cell list: bad or missing {error}"]
        failed = failed or bool(reasons)
        name = Path(path).stem
        print(f"FAIL {name}: {'; '.join(reasons)}" if reasons else f"PASS {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
