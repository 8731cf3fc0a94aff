import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

from ..rules import LIBRARY, RULES, RuleError, library, load

ORIENTATIONS = {"N": db.Trans.R0, "S": db.Trans.R180, "FN": db.Trans.M90, "FS": db.Trans.M0}
PLACED = ("PLACED", "FIXED", "COVER")
LAYOUT = "build/gds/{cell}.gds"


class BlockError(Exception):
    pass


# DEF
def statements(text):
    """The statements of a DEF text, each a list of tokens, with comments removed."""
    text = re.sub(r"#[^\n]*", "", text)
    return [statement.split() for statement in text.split(";") if statement.split()]


def read_def(path):
    """(units per micron, rows, components) of a DEF file; rows are (name, x, y), components (name, master, x, y, orientation)."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BlockError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: unreadable ({error})") from None

    units, rows, components, declared, section = None, [], [], None, None
    for tokens in statements(text):
        # An END line has no semicolon, so it heads the statement after it.
        while tokens and tokens[0] == "END":
            if tokens[1:2] == ["COMPONENTS"]:
                if section != "COMPONENTS":
                    raise BlockError(f"{path}: END COMPONENTS without COMPONENTS")
                section = None
            tokens = tokens[2:]
        if not tokens:
            continue
        if section == "COMPONENTS":
            components.append(component(path, tokens))
        elif tokens[0] == "UNITS":
            if len(tokens) != 4 or tokens[1:3] != ["DISTANCE", "MICRONS"] or not tokens[3].isdigit():
                raise BlockError(f"{path}: garbled UNITS statement '{' '.join(tokens)}'")
            units = int(tokens[3])
        elif tokens[0] == "ROW":
            try:
                rows.append((tokens[1], int(tokens[3]), int(tokens[4])))
            except (IndexError, ValueError):
                raise BlockError(f"{path}: garbled ROW statement '{' '.join(tokens)}'") from None
        elif tokens[0] == "COMPONENTS":
            if len(tokens) != 2 or not tokens[1].isdigit():
                raise BlockError(f"{path}: garbled COMPONENTS header '{' '.join(tokens)}'")
            declared, section = int(tokens[1]), "COMPONENTS"
    if section == "COMPONENTS":
        raise BlockError(f"{path}: COMPONENTS section has no END")
    if not units:
        raise BlockError(f"{path}: no UNITS DISTANCE MICRONS statement")
    if declared is None:
        raise BlockError(f"{path}: no COMPONENTS section")
    if not rows:
        raise BlockError(f"{path}: no ROW statement")
    if declared != len(components):
        raise BlockError(f"{path}: COMPONENTS declares {declared} and lists {len(components)}")
    return units, rows, components


def component(path, tokens):
    if tokens[0] != "-" or len(tokens) < 3:
        raise BlockError(f"{path}: garbled component '{' '.join(tokens)}'")
    name, master = tokens[1], tokens[2]
    for index, token in enumerate(tokens):
        if token == "+" and index + 1 < len(tokens) and tokens[index + 1] in PLACED:
            place = tokens[index + 2:index + 7]
            if len(place) != 5 or place[0] != "(" or place[3] != ")":
                break
            if place[4] not in ORIENTATIONS:
                raise BlockError(f"{path}: component {name} has orientation {place[4]}, not a row orientation")
            try:
                return name, master, int(place[1]), int(place[2]), place[4]
            except ValueError:
                break
    raise BlockError(f"{path}: component {name} has no readable placement")


# CELL LAYOUTS
class Master:
    """One cell's layout: its outline and the shapes that the check reads, in database units."""

    def __init__(self, name, path, rules):
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise BlockError(f"{path}: unreadable GDS ({error})") from None
        cell = layout.cell(name)
        if cell is None:
            raise BlockError(f"{path}: no cell {name}")
        self.dbu = layout.dbu

        def region(layer):
            index = layout.find_layer(*rules["layers"][layer])
            return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

        self.boundary = region("boundary").bbox()
        if self.boundary.empty():
            raise BlockError(f"{path}: no prBoundary")
        self.diff, self.nwell = region("diff"), region("nwell")
        self.contacts = region("licon") & region("tap")


class Block:
    """The row cells of a placed block, flattened into the layers of the check."""

    def __init__(self, path, pattern, rules, cells):
        self.path = path
        self.units, self.rows, self.components = read_def(path)
        if not self.components:
            raise BlockError(f"{path}: no components")
        masters = {}
        for name, master, *_ in self.components:
            if master in masters:
                continue
            entry = cells.get(master)
            if entry is None or not entry.get("drawn"):
                raise BlockError(f"{path}: component {name} is a {master}, which is not a drawn cell of the cell list")
            file = Path(pattern.format(cell=master))
            if not file.is_file():
                raise BlockError(f"{file}: no layout of {master}")
            masters[master] = Master(master, file, rules)
        dbus = {master.dbu for master in masters.values()}
        if len(dbus) != 1:
            raise BlockError(f"cell layouts differ in database unit: {sorted(dbus)}")
        self.dbu = dbus.pop()
        scale = 1 / (self.units * self.dbu)
        if abs(scale - round(scale)) > 1e-9:
            raise BlockError(f"{path}: {self.units} DEF units per micron do not map onto the layout grid of {self.dbu} um")
        self.scale = round(scale)

        self.diff, self.nwell, self.contacts, self.outline = db.Region(), db.Region(), db.Region(), db.Box()
        self.taps = []
        for name, master, x, y, orientation in self.components:
            cell = masters[master]
            rotation = db.Trans(ORIENTATIONS[orientation], 0, 0)
            corner = (rotation * cell.boundary).p1
            trans = db.Trans(ORIENTATIONS[orientation], x * self.scale - corner.x, y * self.scale - corner.y)
            self.diff += cell.diff.transformed(trans)
            self.nwell += cell.nwell.transformed(trans)
            self.contacts += cell.contacts.transformed(trans)
            self.outline += trans * cell.boundary
            if master == rules["taps"]["cell"]:
                self.taps.append((x * self.scale, y * self.scale))
        self.diff.merge()
        self.nwell.merge()

    def um(self, value):
        return value * self.dbu


# WELLS
def centres(region):
    return [polygon.bbox().center() for polygon in region.each()]


def reaches(well, start, end):
    """True when the straight path from start to end stays in the well."""
    return db.Edges([db.Edge(start, end)]).outside_part(well).is_empty()


def farthest(polygon, point):
    """Squared distance from point to the farthest vertex of polygon."""
    return max((vertex.x - point.x) ** 2 + (vertex.y - point.y) ** 2 for vertex in polygon.each_point_hull())


def judge_well(well, diffusions, taps):
    """(largest squared distance, diffusion, tap) over the diffusions in well, each to its nearest tap.

    A diffusion counts at its farthest vertex, so all of it lies within the distance of one tap, and only
    taps that it reaches in a straight line inside the well count. The tap is None when a diffusion reaches none."""
    region = db.Region(well)
    worst = None
    for diffusion in (diffusions & region).each():
        best = None
        for tap in taps:
            distance = farthest(diffusion, tap)
            if (best is None or distance < best[0]) and all(reaches(region, vertex, tap) for vertex in diffusion.each_point_hull()):
                best = (distance, tap)
        if best is None:
            return (None, diffusion, None)
        if worst is None or best[0] > worst[0]:
            worst = (best[0], diffusion, best[1])
    return worst


def wells(block):
    """Each nwell and each piece of substrate outside nwell, with the diffusions and tap contacts that lie in it."""
    substrate = (db.Region(block.outline) - block.nwell).merged()
    found = []
    for kind, region in (("nwell", block.nwell), ("pwell", substrate)):
        contacts = block.contacts & block.nwell if kind == "nwell" else block.contacts - block.nwell
        points = centres(contacts)
        for polygon in sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
            found.append((kind, polygon, [point for point in points if polygon.inside(point)]))
    return found


# TAP PATTERN
def tap_rows(block):
    """Lines giving each row's tap positions and pitch; a tap off every row fails."""
    starts = {y * block.scale: x * block.scale for _, x, y in block.rows}
    by_row = {}
    for x, y in block.taps:
        by_row.setdefault(y, []).append(x)
    lines = []
    for y in sorted(by_row):
        xs = sorted(by_row[y])
        if y not in starts:
            raise BlockError(f"{block.path}: a tap at y {block.um(y):.2f} um is in no row")
        start = starts[y]
        pitches = sorted({f"{block.um(right - left):.2f}" for left, right in zip(xs, xs[1:])})
        lines.append(f"taps: row at y {block.um(y):.2f}: {len(xs)} {'tap' if len(xs) == 1 else 'taps'} at "
                     f"{', '.join(f'{block.um(x - start):.2f}' for x in xs)} um from the row start, "
                     f"pitch {', '.join(pitches) if pitches else 'none (one tap)'}")
    return lines


# CHECK
def check(path, pattern, rules, cells):
    """(lines to print, reasons the block fails)."""
    block = Block(path, pattern, rules, cells)
    limit = rules["taps"]["max_diffusion_distance"]
    bound = round(limit / block.dbu)
    lines = [f"taps: {path}: {len(block.components)} components, {len(block.taps)} {rules['taps']['cell']}, "
             f"{len(block.rows)} rows"]
    lines += tap_rows(block)
    reasons, largest = [], None
    if block.diff.is_empty():
        reasons.append("no diffusion in the block")
    if block.contacts.is_empty():
        reasons.append("no contacted tap in the block")
    counts = {}
    for kind, polygon, taps in wells(block):
        counts[kind] = counts.get(kind, 0) + 1
        box = polygon.bbox()
        name = f"{kind} {counts[kind]} (x {block.um(box.left):.2f}..{block.um(box.right):.2f}, y {block.um(box.bottom):.2f}..{block.um(box.top):.2f})"
        diffusions = (block.diff & db.Region(polygon)).count()
        if not diffusions:
            lines.append(f"taps: {name}: no diffusion, {len(taps)} taps")
            continue
        if not taps:
            reasons.append(f"{name}: {diffusions} diffusions and no tap")
            lines.append(f"taps: {name}: {diffusions} diffusions, no tap")
            continue
        worst, diffusion, tap = judge_well(polygon, block.diff, taps)
        at = diffusion.bbox().center()
        where = f"diffusion at ({block.um(at.x):.3f}, {block.um(at.y):.3f})"
        if tap is None:
            reasons.append(f"{name}: {where} reaches no tap in a straight line inside the well")
            lines.append(f"taps: {name}: {diffusions} diffusions, {len(taps)} taps, {where} reaches none")
            continue
        distance = math.sqrt(worst) * block.dbu
        largest = distance if largest is None else max(largest, distance)
        lines.append(f"taps: {name}: {diffusions} diffusions, {len(taps)} taps, largest distance {distance:.3f} um "
                     f"({where}, tap at ({block.um(tap.x):.3f}, {block.um(tap.y):.3f}))")
        if worst >= bound * bound:
            reasons.append(f"{name}: {where} is {distance:.3f} um from its nearest tap, "
                           f"not under taps.max_diffusion_distance {limit} um")
    if largest is not None:
        lines.append(f"taps: largest distance from a diffusion to a tap of its own well {largest:.3f} um, limit under {limit} um")
    return lines, reasons


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="javot.checks.taps")
    parser.add_argument("block", help="the placed block's DEF")
    parser.add_argument("--layout", default=LAYOUT, help="each cell's GDS, with {cell} for its name")
    parser.add_argument("--rules", default=RULES, help="rule table")
    parser.add_argument("--library", default=LIBRARY, help="cell list")
    arguments = parser.parse_args(argv)
    try:
        rules, cells = load(arguments.rules), library(arguments.library)
        lines, reasons = check(arguments.block, arguments.layout, rules, cells)
    except (BlockError, RuleError) as error:
        lines, reasons = [], [str(error)]
    except (KeyError, TypeError, ValueError) as error:
        lines, reasons = [], [f"rule table or cell list: bad or missing {error}"]
    for line in lines:
        print(line)
    print(f"FAIL taps: {'; '.join(reasons)}" if reasons else "PASS taps")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
