import argparse

from javot.draw import Cell

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("--pfet-width", type=float, default=0.6, help="width of each of the two pfet fingers, um")
options = parser.parse_args()

cell = Cell("jv_inv_1", sites=3)

# DEVICES
p = cell.strip("p", 0.135, ["VPWR", "Y", "VPWR"], ["A", "A"], width=options.pfet_width)
n = cell.strip("n", 0.135, ["VGND", "Y"], ["A"], width=0.42)

# GATE
first, second = p.gates
pad = cell.gate_contact(n.nodes[0].centre)
cell.poly(pad[0] - 0.05, pad[1], second[1], pad[3])
cell.poly(first[0], n.y2, first[1], p.y1)
cell.poly(second[0], pad[1], second[1], p.y1)

# WIRES
for node in (p.nodes[0], p.nodes[2], n.nodes[0]):
    cell.to_rail(node)
output = cell.column(p.nodes[1], to=n.nodes[1].licons[0][0] - 0.08)

# PINS
cell.pin("A", "li1", *pad)
cell.pin("Y", "li1", *output)
cell.well_labels()
cell.write(options.gds)
