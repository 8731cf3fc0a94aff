import re
import runpy
import sys
from pathlib import Path

import klayout.db as db

from javot import ROOT, rules
from javot.draw import RULES, units

GARBLED_RULES = Path(__file__).with_name("garbled_rules.toml")


# BUILDING
def build(name, folder):
    """The cell as its own script draws it."""
    path = Path(folder) / f"{name}.gds"
    script = ROOT / "cells" / name / f"{name}.py"
    saved = sys.argv
    sys.argv = [str(script), str(path)]
    try:
        runpy.run_path(str(script), run_name="__main__")
    finally:
        sys.argv = saved
    return path


def planted(name, folder, *changes):
    """The cell built by its script, with each change(layout, cell) applied in turn."""
    path = build(name, folder)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    for change in changes:
        change(layout, cell)
    layout.write(str(path))
    return path


# CHANGES
def layer(layout, name):
    return layout.layer(*RULES["layers"][name])


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer(layout, name)))


def width_of(layout, cell):
    return cell.bbox_per_layer(layer(layout, "boundary")).width()


def move_edge(name, edge, old, new):
    """Moves one edge (left, bottom, right or top) of every box on a layer from old to new, in um."""
    def change(layout, cell):
        for shape in list(cell.shapes(layer(layout, name)).each()):
            sides = {side: getattr(shape.box, side) for side in ("left", "bottom", "right", "top")}
            if shape.is_box() and sides[edge] == units(old):
                sides[edge] = units(new)
                shape.box = db.Box(sides["left"], sides["bottom"], sides["right"], sides["top"])
    return change


def add_box(name, x1, y1, x2, y2):
    def change(layout, cell):
        cell.shapes(layer(layout, name)).insert(db.Box(units(x1), units(y1), units(x2), units(y2)))
    return change


def lengthen_gate(index, extra):
    """Lengthens one gate, counted by x then y, with a poly strip on its right across its diffusion only."""
    def change(layout, cell):
        gates = [polygon.bbox() for polygon in (region(layout, cell, "poly") & region(layout, cell, "diff")).each()]
        gate = sorted(gates, key=lambda box: (box.left, box.bottom))[index]
        cell.shapes(layer(layout, "poly")).insert(db.Box(gate.right, gate.bottom, gate.right + units(extra), gate.top))
    return change


def reprofile(kind):
    """Redraws nwell and both implants with another kind's profile."""
    def change(layout, cell):
        width, bands = width_of(layout, cell), RULES["profile"][kind]
        side = units(bands["nwell_side"])
        for name in ("nwell", "nsdm", "psdm"):
            shapes = cell.shapes(layer(layout, name))
            shapes.clear()
            left, right = (-side, width + side) if name == "nwell" else (0, width)
            for bottom, top in bands[name]:
                shapes.insert(db.Box(left, units(bottom), right, units(top)))
    return change


def widen(extra):
    """Widens the whole template: every box reaching the right side grows by extra."""
    def change(layout, cell):
        width = width_of(layout, cell)
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each()):
                if shape.is_box() and shape.box.right >= width:
                    box = shape.box
                    shape.box = db.Box(box.left, box.bottom, box.right + units(extra), box.top)
    return change


def drop_label(text):
    def change(layout, cell):
        shapes = cell.shapes(layer(layout, "li1_label"))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == text:
                shapes.erase(shape)
    return change


def pin_under(layout, cell, text):
    """The li1 label shape text and the li1 pin box under it."""
    label = next(shape for shape in cell.shapes(layer(layout, "li1_label")).each()
                 if shape.is_text() and shape.text_string == text)
    point = db.Point(label.text_pos.x, label.text_pos.y)
    return label, next(polygon.bbox() for polygon in region(layout, cell, "li1_pin").each() if polygon.bbox().contains(point))


def label_off_pin(text, distance):
    """Moves a li1 label to distance database units right of its pin shape."""
    def change(layout, cell):
        label, box = pin_under(layout, cell, text)
        label.text = db.Text(text, db.Trans(box.right + distance, label.text_pos.y))
    return change


def bare_pin(text):
    """Erases the li1 drawing under the pin shape of a label."""
    def change(layout, cell):
        _, box = pin_under(layout, cell, text)
        shapes = cell.shapes(layer(layout, "li1"))
        for shape in list(shapes.each()):
            if shape.bbox().overlaps(box):
                shapes.erase(shape)
    return change


def clear(name):
    def change(layout, cell):
        cell.shapes(layer(layout, name)).clear()
    return change


def wrap(name):
    """Places the cell under a new top cell."""
    def change(layout, cell):
        layout.create_cell(name).insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return change


def rename(name):
    def change(layout, cell):
        cell.name = name
    return change


# RULE TABLES
def rules_without(folder, section=None, line=None):
    """The real rule table less every [section] and [section.*] table, or less one exact line."""
    kept, skipping = [], False
    for text in rules.RULES.read_text().splitlines():
        header = re.match(r"\[([\w.]+)\]", text)
        if header:
            skipping = section is not None and (header[1] == section or header[1].startswith(section + "."))
        if not skipping and text.split("#")[0].strip() != line:
            kept.append(text)
    path = Path(folder) / "rules.toml"
    path.write_text("\n".join(kept) + "\n")
    return path
