import math
import sys

from javot.draw import RULES, Cell

cell = Cell("jv_maj3_1", sites=9)
li1, licon, mcon, rails = RULES["li1"], RULES["licon"], RULES["mcon"], RULES["rails"]
gate_length = RULES["device"]["length"]

# LEVELS
# Node y leaves the p diffusion through a li1 channel over its lower half, so every other p node
# is contacted above the channel only. The inner met1 wires keep m1.2 from the rails.
pad_top = RULES["budget"]["gate_contact_y"] + licon["size"] / 2 + li1["licon_enclosure_end"]
channel = (pad_top + li1["space"], pad_top + li1["space"] + li1["width"])
first = channel[0] + li1["licon_enclosure_end"]
low = [(first, first + licon["size"]), (first + licon["size"] + licon["space"], first + 2 * licon["size"] + licon["space"])]
clear = rails["met1_width"] / 2 + RULES["met1"]["space"] + mcon["met1_enclosure"] + mcon["size"] / 2
n_level, p_level = clear, cell.height - clear
high = [(p_level - licon["size"] / 2, p_level + licon["size"] / 2)]
overhang = (licon["size"] + 2 * licon["poly_enclosure"] - gate_length) / 2
beside_pad = RULES["poly"]["space"] + overhang
riser = 2 * (li1["width"] + li1["space"] - gate_length / 2)

# OUTPUT INVERTER
inverter_n = cell.strip("n", 0.135, ["X", "VGND"], ["y"], width=0.42)
inverter_p = cell.strip("p", 0.135, ["X", "VPWR"], ["y"], width=0.84, rows=[None, high])

# MIRROR GATE
# Pull-down C.(A + B) + A.B with C next to y, pull-up with C next to VPWR; the series pairs are
# B over A in the n stack and A over B in the p stack.
start = inverter_n.nodes[-1].x2 + 2 * RULES["budget"]["side_margin"]
lengths = [None, None, None, beside_pad, riser, None]
inputs = ["B", "A", "A", "B", "C"]
n = cell.strip("n", start, ["VGND", "nm", "VGND", None, "y", "nm"], inputs, width=0.42, lengths=lengths)
p = cell.strip("p", start, ["y", "pm", "y", None, "VPWR", "pm"], inputs, width=0.875, lengths=lengths,
               rows=[low, high, low, None, high, high])

# GATES
for gate in p.gates + inverter_p.gates:
    cell.poly(gate[0], n.y2, gate[1], p.y1)
inverter_gate = inverter_p.gates[0]
inverter_pad = cell.gate_contact(inverter_n.nodes[1].centre)
cell.poly(inverter_gate[0], inverter_pad[1], inverter_pad[2] + licon["poly_enclosure"], inverter_pad[3])
b_far = cell.gate_contact((p.gates[0][0] + p.gates[0][1]) / 2)
a_pad = cell.gate_contact(n.nodes[2].centre)
cell.poly(p.gates[1][0], a_pad[1], p.gates[2][1], a_pad[3])
b_pad = cell.gate_contact((p.gates[3][0] + p.gates[3][1]) / 2)
c_pad = cell.gate_contact((p.gates[4][0] + p.gates[4][1]) / 2)

# RAILS
for node in (n.nodes[0], n.nodes[2], p.nodes[4], inverter_n.nodes[1], inverter_p.nodes[1]):
    cell.to_rail(node)

# NODE Y
cell.li1(inverter_pad[0], inverter_pad[3], inverter_pad[2], channel[1])
rise = cell.column(n.nodes[4], to=channel[1])
cell.li1(inverter_pad[0], channel[0], rise[2], channel[1])
for node in (p.nodes[0], p.nodes[2]):
    cell.column(node)

# INNER NODES
# nm and pm each sit at both ends of their parallel pair, and a met1 wire over each row joins them.
for strip, level in ((n, n_level), (p, p_level)):
    ends = []
    for node in (strip.nodes[1], strip.nodes[5]):
        cell.column(node)
        ends.append(cell.mcon(node.centre, level))
    cell.met1(ends[0][0], ends[0][1], ends[1][2], ends[1][3])

# INPUT B
# The two B gates are joined by a met1 bridge over the channel, which leaves the A and C pads
# open to the router from above.
post_level = n_level + 2 * mcon["size"] / 2 + mcon["met1_enclosure"] + RULES["met1"]["space"] + mcon["met1_enclosure_end"]
posts = [cell.mcon((pad[0] + pad[2]) / 2, post_level, vertical=True) for pad in (b_far, b_pad)]
for post in posts:
    cell.met1(post[0], post[1], post[2], channel[1])
bridge = cell.met1(posts[0][0], channel[0], posts[1][2], channel[1])
vertical = RULES["tracks"]["vertical"]
track = vertical["offset"] + vertical["pitch"] * math.floor((b_pad[0] - vertical["offset"]) / vertical["pitch"])
b_pin = cell.li1(track - li1["width"] / 2, b_pad[1], b_pad[2], b_pad[3])

# INPUT A
# The A pad sits inside pin B's met1 bridge and posts, so it gets a met1 pad of its own that the
# router reaches from met2. The pad is widened to the least met1 area (m1.6).
a_x, a_y = (a_pad[0] + a_pad[2]) / 2, RULES["budget"]["gate_contact_y"]
a_via = cell.mcon(a_x, a_y, vertical=True)
grid = RULES["row"]["grid"]
a_half = math.ceil(RULES["met1"]["min_area"] / (a_via[3] - a_via[1]) / 2 / grid) * grid
a_via = cell.met1(a_x - a_half, a_via[1], a_x + a_half, a_via[3])

# OUTPUT
output = cell.column(inverter_p.nodes[0], to=inverter_n.nodes[0].licons[0][0] - li1["licon_enclosure_end"])

# PINS
cell.pin("A", "li1", *a_pad)
cell.pin("A", "met1", *a_via)
cell.pin("B", "li1", *b_pin)
cell.pin("B", "met1", *bridge)
cell.pin("C", "li1", *c_pad)
cell.pin("X", "li1", *output)
cell.well_labels()
cell.write(sys.argv[1])
