import os
import sys
import time
from pathlib import Path

import klayout.db as db

from javot.rules import library, load

rules, cells = load(), library()
layers = rules["layers"]
drawn = [name for name, entry in cells.items() if entry.get("drawn")]
definition, output = Path(sys.argv[1]), Path(sys.argv[2])
top_name = "jv_shuttle"
started = time.perf_counter()

# LAYER MAP
# Routed metal, block pins and their labels go to the rule table's layers; LEF abstracts are not drawn,
# because every macro is replaced by its own layout below.
lines = ["DIEAREA ALL " + " ".join(map(str, layers["boundary"]))]
for metal in ("li1", "met1", "met2", "met3", "met4", "met5"):
    lines.append(f"{metal} NET,SPNET,VIA,PIN " + " ".join(map(str, layers[metal])))
    if f"{metal}_pin" in layers:
        lines.append(f"{metal} PIN " + " ".join(map(str, layers[f"{metal}_pin"])))
        lines.append(f"NAME {metal}/PIN " + " ".join(map(str, layers[f"{metal}_label"])))
for cut in ("mcon", "via", "via2", "via3", "via4"):
    lines.append(f"{cut} VIA " + " ".join(map(str, layers[cut])))
layer_map = output.with_suffix(".map")
layer_map.write_text("\n".join(lines) + "\n")

# ROUTED DESIGN
options = db.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = str(layer_map.resolve())
config.read_lef_with_def = False
lefs = [f"tech/{rules['row']['site']}.lef"] + [f"cells/{name}/{name}.lef" for name in drawn]
config.lef_files = [os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")]
config.lef_files += [str(Path(lef).resolve()) for lef in lefs]
routed = db.Layout()
routed.read(str(definition), options)
top = routed.cell(top_name)
if top is None:
    sys.exit(f"block/stream.py: {definition} has no design {top_name}")

# CELL LAYOUTS
for cell in routed.each_cell():
    if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
        cell.clear()
for name in drawn:
    routed.read(f"build/gds/{name}.gds")

# OUTPUT
merged = db.Layout()
merged.dbu = routed.dbu
merged.create_cell(top_name).copy_tree(top)
empty = sorted(cell.name for cell in merged.each_cell() if cell.is_empty())
if empty:
    sys.exit(f"block/stream.py: no layout for {', '.join(empty)}")
merged.write(str(output))
print(f"block/stream.py: wrote {output} with {merged.cells()} cells in {time.perf_counter() - started:.2f} s")
