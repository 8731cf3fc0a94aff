import sys

from javot.draw import RULES, Cell

cell = Cell("jv_buf_2", sites=7)
li1, licon = RULES["li1"], RULES["licon"]
spacing = 2 * RULES["budget"]["side_margin"]

# INPUT INVERTER
# jv_inv_1's devices: two 0.6 um pfet fingers beside node b, one 0.42 um nfet under the first gate.
p_in = cell.strip("p", 0.135, ["VPWR", "b", "VPWR"], ["A", "A"], width=0.6)
n_in = cell.strip("n", 0.135, ["VGND", "b"], ["A"], width=0.42)

# OUTPUT INVERTER
# Twice jv_inv_1: three 0.8 um pfet fingers and two 0.42 um nfets under the last two gates, so that
# each X node of the p strip has an X node of the n strip under it.
start = p_in.nodes[-1].x2 + spacing
p_out = cell.strip("p", start, ["VPWR", "X", "VPWR", "X"], ["b", "b", "b"], width=0.8)
n_start = p_out.gates[1][0] - (licon["diffusion_enclosure"] + licon["size"] + licon["gate_space"])
n_out = cell.strip("n", n_start, ["X", "VGND", "X"], ["b", "b"], width=0.42)

# GATES
first, second = p_in.gates
a_pad = cell.gate_contact(n_in.nodes[0].centre)
cell.poly(a_pad[0] - licon["poly_enclosure"], a_pad[1], second[1], a_pad[3])
cell.poly(first[0], n_in.y2, first[1], p_in.y1)
cell.poly(second[0], a_pad[1], second[1], p_in.y1)
b_pad = cell.gate_contact(p_out.nodes[0].centre)
cell.poly(b_pad[0] - licon["poly_enclosure"], b_pad[1], p_out.gates[-1][1], b_pad[3])
cell.poly(p_out.gates[0][0], b_pad[1], p_out.gates[0][1], p_out.y1)
for gate in p_out.gates[1:]:
    cell.poly(gate[0], n_out.y2, gate[1], p_out.y1)

# RAILS
for node in (p_in.nodes[0], p_in.nodes[2], n_in.nodes[0], p_out.nodes[0], p_out.nodes[2], n_out.nodes[1]):
    cell.to_rail(node)

# NODE B
b_column = cell.column(p_in.nodes[1], to=n_in.nodes[1].licons[0][0] - li1["licon_enclosure_end"])
cell.li1(b_column[0], b_pad[1], b_pad[2], b_pad[3])

# OUTPUT X
# Each X column runs from the n contacts to the p contacts over the b poly bar, and a strip at the gate
# contact row joins the two.
columns = [cell.column(p_out.nodes[index], to=n_out.nodes[2 * (index // 2)].licons[0][0] - li1["licon_enclosure_end"])
           for index in (1, 3)]
for node in (n_out.nodes[0], n_out.nodes[2]):
    cell.column(node)
middle = RULES["budget"]["gate_contact_y"]
cell.li1(columns[0][0], middle - li1["width"] / 2, columns[1][2], middle + li1["width"] / 2)

# PINS
cell.pin("A", "li1", *a_pad)
cell.pin("X", "li1", *columns[0])
cell.well_labels()
cell.write(sys.argv[1])
