import sys

from javot.draw import RULES, Cell

cell = Cell("jv_tie_1", sites=3)
li1, licon = RULES["li1"], RULES["licon"]

# DEVICES
# Each gate column serves one nfet and one pfet; the rail node sits between the two columns.
n = cell.strip("n", 0.135, ["nlo", "VGND", "LO"], ["nlo", "nhi"], width=0.42)
p = cell.strip("p", 0.135, ["HI", "VPWR", "nhi"], ["nlo", "nhi"], width=0.42)

# GATES
low_gate, high_gate = p.gates
low_pad = cell.gate_contact(n.nodes[0].centre)
high_pad = cell.gate_contact(n.nodes[2].centre)
cell.poly(low_pad[0] - licon["poly_enclosure"], low_pad[1], low_gate[1], low_pad[3])
cell.poly(high_gate[0], high_pad[1], high_pad[2] + licon["poly_enclosure"], high_pad[3])
for gate in p.gates:
    cell.poly(gate[0], n.y2, gate[1], p.y1)

# RAILS
for node in (n.nodes[1], p.nodes[1]):
    cell.to_rail(node)

# DIODES
# nlo runs from its n contact up into its gate pad, nhi from its p contact down into its own.
cell.column(n.nodes[0], to=low_pad[3])
cell.column(p.nodes[2], to=high_pad[1])

# OUTPUTS
# HI reaches down towards the nlo pad, li.3 clear of it, so that it covers two track crossings.
high = cell.column(p.nodes[0], to=low_pad[3] + li1["space"])
low = cell.column(n.nodes[2])

# PINS
cell.pin("HI", "li1", *high)
cell.pin("LO", "li1", *low)
cell.well_labels()
cell.write(sys.argv[1])
