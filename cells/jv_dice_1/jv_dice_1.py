import math
import sys

from javot.draw import RULES, Cell

budget, licon, mcon, li1 = RULES["budget"], RULES["licon"], RULES["mcon"], RULES["li1"]
HALF = licon["size"] / 2
END = li1["licon_enclosure_end"]
SPACE = li1["space"]
SIDE = budget["side_margin"]
GAP = 2 * SIDE                                   # diffusion to diffusion between strips, difftap.3
FINGER = RULES["device"]["min_width"]
TRACK = RULES["tracks"]["vertical"]

cell = Cell("jv_dice_1", sites=29)

# LEVELS
# Contacts and vias sit on four heights: a low and a high contact row in the gap between n and p, and the
# first and last met1 tracks clear of the rails. The storage nets take one met1 track each at these heights.
LOW = budget["n_top"] + licon["poly_contact_diffusion_space"] + HALF
HIGH = budget["p_top"] - FINGER - licon["poly_contact_pdiff_space"] - HALF
T0 = RULES["rails"]["met1_width"] / 2 + RULES["met1"]["space"] + mcon["met1_enclosure"] + mcon["size"] / 2
T3 = cell.height - T0
UPPER = (HIGH - HALF - licon["poly_enclosure"], HIGH + HALF + licon["poly_enclosure"])  # poly runs to contacts
BRIDGE_TOP = LOW + HALF + licon["poly_enclosure"]
BUS = (BRIDGE_TOP + RULES["poly"]["space"], BRIDGE_TOP + RULES["poly"]["space"] + RULES["poly"]["width"])


def gate_poly(gate, bottom, top):
    cell.poly(gate[0], bottom, gate[1], top)


def rails(*strips):
    for strip in strips:
        for node in strip.nodes:
            if node.net in ("VGND", "VPWR"):
                cell.to_rail(node)


def wire(x1, y1, x2, y2):
    return cell.li1(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def rise(node, y):
    """li1 over a node's contacts, reaching a contact row at y."""
    return cell.column(node, to=y + HALF if y > node.licons[0][0] else y - HALF)


def across(x1, x2, y):
    """A horizontal li1 strap at a contact row."""
    return wire(x1, y - HALF, x2, y + HALF)


def upright(x, y1, y2):
    """A vertical li1 strap through x, covering contacts at y1 and y2."""
    return wire(x - HALF, min(y1, y2) - HALF, x + HALF, max(y1, y2) + HALF)


def track(x1, x2, y):
    """A met1 track at y between vias at x1 and x2."""
    side = HALF + mcon["met1_enclosure_end"]
    edge = HALF + mcon["met1_enclosure"]
    return cell.met1(min(x1, x2) - side, y - edge, max(x1, x2) + side, y + edge)


def on_track(x):
    """The first vertical track column at or right of x."""
    return math.ceil((x - TRACK["offset"]) / TRACK["pitch"] - 1e-9) * TRACK["pitch"] + TRACK["offset"]


def strips(x, n_nets, p_nets, gates, p_width=FINGER, gap=None):
    """An n strip and the p strip over it on the same gates, the gates joined across the gap."""
    n = cell.strip("n", x, n_nets, gates, width=FINGER, gate_gaps=gap)
    p = cell.strip("p", x, p_nets, gates, width=p_width) if p_nets else None
    if p:
        for gate in n.gates:
            gate_poly(gate, n.y2, p.y1)
    return n, p


def write_gates(stack):
    """A write stack's two G gates joined to one contact above its VGND node and up to T3, and its two data gates
    run up to the bus. Returns the data gates and the contact's x."""
    first, g_first, g_second, second = stack.gates
    cell.poly(g_first[0], stack.y2 + RULES["poly"]["end_cap"], g_second[1], BRIDGE_TOP)
    middle = stack.nodes[2].centre
    cell.poly_contact(middle, LOW, poly_wide=True)
    upright(middle, LOW, T3)
    cell.mcon(middle, T3)
    for gate in (first, second):
        gate_poly(gate, stack.y2, BUS[1])
    return first, second, middle


# OUTPUT INVERTER
out_n, out_p = strips(SIDE, ["Q", "VGND"], ["Q", "VPWR"], ["S1"], p_width=2 * FINGER)
rails(out_n, out_p)
output = cell.column(out_n.nodes[0], to=out_p.nodes[0].licons[-1][1] + END)
s1_left = out_n.nodes[1].centre
cell.poly_contact(s1_left, LOW, join=out_n.gates[0])
cell.mcon(s1_left, LOW)

# RING COLUMNS gS1 AND gS2
pair_n, pair_p = strips(out_n.nodes[-1].x2 + GAP, ["S0", "VGND", "S1"], ["S2", "VPWR", "S3"], ["S1", "S2"])
rails(pair_n, pair_p)
gs1, gs2 = pair_n.gates
s1_pad = cell.poly_contact((gs1[0] + gs1[1]) / 2, LOW, join=gs1)
s2_pad = cell.poly_contact((gs2[0] + gs2[1]) / 2, HIGH, join=gs2)
s1n = rise(pair_n.nodes[2], LOW)
across(s1_pad[0], s1n[2], LOW)
s2p = rise(pair_p.nodes[0], HIGH)
across(s2p[0], s2_pad[2], HIGH)
cell.column(pair_n.nodes[0])
cell.mcon(pair_n.nodes[0].centre, T0)
cell.column(pair_p.nodes[2])
cell.mcon(pair_p.nodes[2].centre, T3)
cell.mcon(pair_n.nodes[2].centre, LOW)
cell.mcon(pair_p.nodes[0].centre, HIGH)

# RING COLUMN gS3
drop = pair_n.nodes[2].contact[1] + SPACE + HALF      # S0 steps down to T0 beside the pair
gs3_n, gs3_p = strips(drop + HALF + SPACE - licon["diffusion_enclosure"], ["VGND", "S2"], ["S0", "VPWR"], ["S3"])
rails(gs3_n, gs3_p)
s0p = rise(gs3_p.nodes[0], LOW)
across(drop - HALF, s0p[2], LOW)
upright(drop, T0, LOW)
cell.mcon(drop, T0)
s2n = rise(gs3_n.nodes[1], HIGH)
cell.mcon(gs3_n.nodes[1].centre, HIGH)
s3_run = s2n[2] + SPACE + HALF + END
cell.poly(gs3_n.gates[0][0], UPPER[0], s3_run, UPPER[1])
cell.poly_contact(s3_run, HIGH, poly_wide=True)
upright(s3_run, HIGH, T3)
cell.mcon(s3_run, T3)

# RING COLUMN gS0
s0_run = s3_run + 2 * (HALF + licon["poly_enclosure_end"]) + RULES["poly"]["space"]
gs0_n, gs0_p = strips(s0_run + HALF + END + SPACE - licon["diffusion_enclosure"], ["VGND", "S3"], ["S1", "VPWR"], ["S0"])
rails(gs0_n, gs0_p)
cell.poly(s0_run, UPPER[0], gs0_n.gates[0][1], UPPER[1])
cell.poly_contact(s0_run, HIGH, poly_wide=True)
upright(s0_run, T0, HIGH)
cell.mcon(s0_run, T0)
rise(gs0_p.nodes[0], LOW)
cell.mcon(gs0_p.nodes[0].centre, LOW)
s3n = rise(gs0_n.nodes[1], HIGH)

# WRITE STACKS OF S3 AND S1
high, _ = strips(max(gs0_n.nodes[-1].x2 + GAP, gs0_p.nodes[-1].contact[1] + SPACE - licon["diffusion_enclosure"]),
               ["S3", None, "VGND", None, "S1"], None, ["D", "G", "G", "D"], gap=RULES["poly"]["space"])
rails(high)
s3w = rise(high.nodes[0], T3)
across(s3n[0], s3w[2], HIGH)
cell.mcon(high.nodes[0].centre, T3)
rise(high.nodes[-1], LOW)
cell.mcon(high.nodes[-1].centre, LOW)
d_first, d_second, g_high = write_gates(high)

# DATA INVERTER
data_n, data_p = strips(high.nodes[-1].x2 + GAP, ["DB", "VGND"], ["DB", "VPWR"], ["D"])
rails(data_n, data_p)
db = cell.column(data_n.nodes[0], to=data_p.nodes[0].licons[-1][1] + END)
cell.poly(d_first[0], BUS[0], data_n.gates[0][1], BUS[1])
d_pad = data_n.nodes[1].centre
cell.poly_contact(d_pad, LOW, join=data_n.gates[0], poly_wide=True)
cell.mcon(d_pad, LOW)

# WRITE STACKS OF S2 AND S0
# The DB contact sits above and beside the D contact, clear of it by poly.2 across the corner.
rise_between = HIGH - HALF - licon["poly_enclosure_end"] - BRIDGE_TOP
clear = math.ceil(math.sqrt(RULES["poly"]["space"] ** 2 - rise_between ** 2) / 0.005) * 0.005
db_pad = d_pad + HALF + licon["poly_enclosure_end"] + clear + HALF + licon["poly_enclosure"]
cell.poly_contact(db_pad, HIGH)
across(db[0], db_pad + HALF + END, HIGH)
low, _ = strips(db_pad + HALF + END + SPACE - licon["diffusion_enclosure"], ["S2", None, "VGND", None, "S0"], None,
                ["DB", "G", "G", "DB"], gap=RULES["poly"]["space"])
rails(low)
rise(low.nodes[0], HIGH)
cell.mcon(low.nodes[0].centre, HIGH)
cell.column(low.nodes[-1])
cell.mcon(low.nodes[-1].centre, T0)
db_first, db_second, _ = write_gates(low)
cell.poly(db_pad, BUS[0], db_second[1], BUS[1])

# D PIN
# The router reaches a pin through an mcon on a track column, so D's met1 stops short of that column and the
# pin column keeps clear of S0's track.
reach = HALF + mcon["met1_enclosure_end"] + RULES["met1"]["space"]
d_column = on_track(max(low.nodes[-1].centre + HALF, d_pad) + 2 * reach + HALF)
d_via = d_column - 2 * reach - HALF
cell.mcon(d_via, LOW)
d_pin = wire(d_via - HALF, LOW - HALF, d_column + HALF, LOW + HALF)

# GATE BUFFER
g_n, g_p = strips(d_pin[2] + SPACE - licon["diffusion_enclosure"], ["G", "VGND"], ["G", "VPWR"], ["GB"])
rails(g_n, g_p)
cell.column(g_n.nodes[0], to=g_p.nodes[0].licons[-1][1] + END)
cell.mcon(g_n.nodes[0].centre, T3)
gb_pad = cell.poly_contact(g_n.nodes[1].centre, HIGH, join=g_n.gates[0])
# The GATE contact sits on a track column, where the router reaches it.
gate_column = on_track(g_n.nodes[-1].x2 + GAP + licon["diffusion_enclosure"] + HALF)
gb_n, gb_p = strips(gate_column - licon["diffusion_enclosure"] - HALF, ["VGND", "GB"], ["VPWR", "GB"], ["GATE"])
rails(gb_n, gb_p)
gb = cell.column(gb_n.nodes[1], to=gb_p.nodes[1].licons[-1][1] + END)
across(gb_pad[0], gb[2], HIGH)
gate_pin = cell.poly_contact(gb_n.nodes[0].centre, LOW, join=gb_n.gates[0])

# MET1 TRACKS
track(pair_n.nodes[0].centre, low.nodes[-1].centre, T0)             # S0
track(s1_left, high.nodes[-1].centre, LOW)                           # S1
track(pair_p.nodes[0].centre, low.nodes[0].centre, HIGH)             # S2
track(pair_p.nodes[2].centre, high.nodes[0].centre, T3)              # S3
track(g_high, g_n.nodes[0].centre, T3)                               # G
track(d_pad, d_via, LOW)                                             # D

# LABELS
# The storage nets are named on met1 drawing, which Magic reads and the LEF writer does not.
for net, x, y in (("S0", pair_n.nodes[0].centre, T0), ("S1", pair_n.nodes[2].centre, LOW),
                  ("S2", pair_p.nodes[0].centre, HIGH), ("S3", pair_p.nodes[2].centre, T3)):
    cell.label("met1", net, x, y)
cell.pin("Q", "li1", *output)
cell.pin("D", "li1", *d_pin)
cell.pin("GATE", "li1", *gate_pin)
cell.well_labels()
cell.write(sys.argv[1])
