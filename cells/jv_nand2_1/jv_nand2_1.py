import sys

from javot.draw import Cell

cell = Cell("jv_nand2_1", sites=3)

# DEVICES
p = cell.strip("p", 0.135, ["VPWR", "Y", "VPWR"], ["B", "A"], width=0.75)
gap = p.nodes[1].x2 - p.nodes[1].x1
n = cell.strip("n", 0.135, ["VGND", None, "Y"], ["B", "A"], width=0.42, gate_gaps=gap)

# GATES
b_gate, a_gate = p.gates
b_pad = cell.gate_contact(n.nodes[0].centre)
a_pad = cell.gate_contact(n.nodes[2].centre)
cell.poly(b_pad[0] - 0.05, b_pad[1], b_gate[1], b_pad[3])
cell.poly(a_gate[0], a_pad[1], a_pad[2] + 0.05, a_pad[3])
for gate in p.gates:
    cell.poly(gate[0], n.y2, gate[1], p.y1)

# WIRES
for node in (p.nodes[0], p.nodes[2], n.nodes[0]):
    cell.to_rail(node)
low = cell.column(n.nodes[2])
rise = cell.column(p.nodes[1], to=low[1])
cell.li1(rise[0], low[1], low[2], low[3])

# PINS
cell.pin("A", "li1", *a_pad)
cell.pin("B", "li1", *b_pad)
cell.pin("Y", "li1", *rise)
cell.well_labels()
cell.write(sys.argv[1])
