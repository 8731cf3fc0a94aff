import math
import sys

from javot.draw import RULES, Cell

budget, licon, mcon, li1 = RULES["budget"], RULES["licon"], RULES["mcon"], RULES["li1"]
HALF = licon["size"] / 2
END = li1["licon_enclosure_end"]
SPACE = li1["space"]
GAP = 2 * budget["side_margin"]                  # diffusion to diffusion between strips, difftap.3
PFET = RULES["device"]["min_width"]

cell = Cell("jv_dice_1", sites=29)

# LEVELS
# Contacts and vias sit on four heights: a low and a high contact row in the gap between n and p,
# and the first and last met1 tracks clear of the rails.
LOW = budget["n_top"] + licon["poly_contact_diffusion_space"] + HALF
HIGH = budget["p_top"] - PFET - licon["poly_contact_pdiff_space"] - HALF
T0 = RULES["rails"]["met1_width"] / 2 + RULES["met1"]["space"] + mcon["met1_enclosure"] + mcon["size"] / 2
T3 = cell.height - T0
UPPER = (HIGH - HALF - licon["poly_enclosure"], HIGH + HALF + licon["poly_enclosure"])  # poly runs to contacts
BRIDGE_TOP = LOW + HALF + licon["poly_enclosure"]
BUS = (BRIDGE_TOP + RULES["poly"]["space"], BRIDGE_TOP + RULES["poly"]["space"] + RULES["poly"]["width"])


def column_poly(gate, bottom, top):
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


def strips(x, n_nets, p_nets, gates, p_width=PFET, gap=None):
    n = cell.strip("n", x, n_nets, gates, width=0.42, gate_gaps=gap)
    p = cell.strip("p", x, p_nets, gates, width=p_width) if p_nets else None
    if p:
        for gate in n.gates:
            column_poly(gate, n.y2, p.y1)
    return n, p


# OUTPUT INVERTER
qn, qp = strips(0.135, ["Q", "VGND"], ["Q", "VPWR"], ["S1"], p_width=0.84)
rails(qn, qp)
output = cell.column(qn.nodes[0], to=qp.nodes[0].licons[-1][1] + END)
cell.poly_contact(qn.nodes[1].centre, LOW, join=qn.gates[0])
cell.via(qn.nodes[1].centre, LOW)
s1_left = qn.nodes[1].centre

# CORE PAIR: S0 and S1 pulled down, S2 and S3 pulled up
an, ap = strips(qn.nodes[-1].x2 + GAP, ["S0", "VGND", "S1"], ["S2", "VPWR", "S3"], ["S1", "S2"])
rails(an, ap)
g1, g2 = an.gates
c1, c2 = (g1[0] + g1[1]) / 2, (g2[0] + g2[1]) / 2
s1_pad = cell.poly_contact(c1, LOW, join=g1)
s2_pad = cell.poly_contact(c2, HIGH, join=g2)
s1n = rise(an.nodes[2], LOW)
across(s1_pad[0], s1n[2], LOW)
s2p = rise(ap.nodes[0], HIGH)
across(s2p[0], s2_pad[2], HIGH)
cell.column(an.nodes[0])
cell.via(an.nodes[0].centre, T0)
cell.column(ap.nodes[2])
cell.via(ap.nodes[2].centre, T3)
cell.via(an.nodes[2].centre, LOW)
cell.via(ap.nodes[0].centre, HIGH)

# CORE COLUMN gS3: S2 pulled down, S0 pulled up
drop = an.nodes[2].contact[1] + SPACE + HALF          # S0 steps down to T0 beside the pair
un3, up3 = strips(drop + HALF + SPACE - licon["diffusion_enclosure"], ["VGND", "S2"], ["S0", "VPWR"], ["S3"])
rails(un3, up3)
s0p = rise(up3.nodes[0], LOW)
across(drop - HALF, s0p[2], LOW)
upright(drop, T0, LOW)
cell.via(drop, T0)
s2n = rise(un3.nodes[1], HIGH)
cell.via(un3.nodes[1].centre, HIGH)
s3_run = s2n[2] + SPACE + HALF + END
cell.poly(un3.gates[0][0], UPPER[0], s3_run, UPPER[1])
cell.poly_contact(s3_run, HIGH, poly_wide=True)
upright(s3_run, HIGH, T3)
cell.via(s3_run, T3)

# CORE COLUMN gS0: S3 pulled down, S1 pulled up
s0_run = s3_run + 2 * (HALF + licon["poly_enclosure_end"]) + RULES["poly"]["space"]
un0, up0 = strips(s0_run + HALF + END + SPACE - licon["diffusion_enclosure"], ["VGND", "S3"], ["S1", "VPWR"], ["S0"])
rails(un0, up0)
cell.poly(s0_run, UPPER[0], un0.gates[0][1], UPPER[1])
cell.poly_contact(s0_run, HIGH, poly_wide=True)
upright(s0_run, T0, HIGH)
cell.via(s0_run, T0)
rise(up0.nodes[0], LOW)
cell.via(up0.nodes[0].centre, LOW)
s3n = rise(un0.nodes[1], HIGH)

# WRITE STACKS FOR S3 AND S1: pulled low while G and D are high
wq, _ = strips(max(un0.nodes[-1].x2 + GAP, up0.nodes[-1].contact[1] + SPACE - licon["diffusion_enclosure"]),
               ["S3", None, "VGND", None, "S1"], None, ["D", "G", "G", "D"], gap=RULES["poly"]["space"])
rails(wq)
s3w = rise(wq.nodes[0], T3)
across(s3n[0], s3w[2], HIGH)
cell.via(wq.nodes[0].centre, T3)
rise(wq.nodes[-1], LOW)
cell.via(wq.nodes[-1].centre, LOW)
dq1, gq1, gq2, dq2 = wq.gates
cell.poly(gq1[0], wq.y2 + RULES["poly"]["end_cap"], gq2[1], BRIDGE_TOP)
gate_q = wq.nodes[2].centre
cell.poly_contact(gate_q, LOW, poly_wide=True)
upright(gate_q, LOW, T3)
cell.via(gate_q, T3)
for gate in (dq1, dq2):
    column_poly(gate, wq.y2, BUS[1])

# DATA INVERTER
inv_n, inv_p = strips(wq.nodes[-1].x2 + GAP, ["DB", "VGND"], ["DB", "VPWR"], ["D"])
rails(inv_n, inv_p)
db = cell.column(inv_n.nodes[0], to=inv_p.nodes[0].licons[-1][1] + END)
cell.poly(dq1[0], BUS[0], inv_n.gates[0][1], BUS[1])
d_pad = inv_n.nodes[1].centre
cell.poly_contact(d_pad, LOW, join=inv_n.gates[0], poly_wide=True)
cell.via(d_pad, LOW)

# WRITE STACKS FOR S2 AND S0: pulled low while G is high and D low
# The DB contact sits above and beside the D contact, clear of it by poly.2 across the corner.
rise_between = HIGH - HALF - licon["poly_enclosure_end"] - BRIDGE_TOP
clear = math.ceil(math.sqrt(RULES["poly"]["space"] ** 2 - rise_between ** 2) / 0.005) * 0.005
db_pad = d_pad + HALF + licon["poly_enclosure_end"] + clear + HALF + licon["poly_enclosure"]
cell.poly_contact(db_pad, HIGH)
across(db[0], db_pad + HALF + END, HIGH)
wp, _ = strips(db_pad + HALF + END + SPACE - licon["diffusion_enclosure"], ["S2", None, "VGND", None, "S0"], None,
               ["DB", "G", "G", "DB"], gap=RULES["poly"]["space"])
rails(wp)
rise(wp.nodes[0], HIGH)
cell.via(wp.nodes[0].centre, HIGH)
cell.column(wp.nodes[-1])
cell.via(wp.nodes[-1].centre, T0)
dp1, gp1, gp2, dp2 = wp.gates
cell.poly(gp1[0], wp.y2 + RULES["poly"]["end_cap"], gp2[1], BRIDGE_TOP)
gate_p = wp.nodes[2].centre
cell.poly_contact(gate_p, LOW, poly_wide=True)
upright(gate_p, LOW, T3)
cell.via(gate_p, T3)
for gate in (dp1, dp2):
    column_poly(gate, wp.y2, BUS[1])
cell.poly(db_pad, BUS[0], dp2[1], BUS[1])

# D PIN
# The router reaches a pin through an mcon on a track column, so D's met1 stops short of that column and the
# pin column keeps clear of S0's track.
TRACK = RULES["tracks"]["vertical"]
reach = HALF + mcon["met1_enclosure_end"] + RULES["met1"]["space"]
d_column = math.ceil((max(wp.nodes[-1].centre + HALF, d_pad) + 2 * reach + HALF - TRACK["offset"]) / TRACK["pitch"]) * TRACK["pitch"] + TRACK["offset"]
d_via = d_column - 2 * reach - HALF
cell.via(d_via, LOW)
d_pin = wire(d_via - HALF, LOW - HALF, d_column + HALF, LOW + HALF)

# GATE BUFFER: the stacks see a sharp edge whatever the slew at the pin
gn, gp = strips(d_pin[2] + SPACE - licon["diffusion_enclosure"], ["G", "VGND"], ["G", "VPWR"], ["GB"])
rails(gn, gp)
cell.column(gn.nodes[0], to=gp.nodes[0].licons[-1][1] + END)
cell.via(gn.nodes[0].centre, T3)
gb_pad = cell.poly_contact(gn.nodes[1].centre, HIGH, join=gn.gates[0])
# The GATE contact sits on a track column, where the router reaches it.
gate_column = math.ceil((gn.nodes[-1].x2 + 2 * budget["side_margin"] + licon["diffusion_enclosure"] + HALF - TRACK["offset"]) / TRACK["pitch"])
bn, bp = strips(gate_column * TRACK["pitch"] + TRACK["offset"] - licon["diffusion_enclosure"] - HALF, ["VGND", "GB"], ["VPWR", "GB"], ["GATE"])
rails(bn, bp)
gb = cell.column(bn.nodes[1], to=bp.nodes[1].licons[-1][1] + END)
across(gb_pad[0], gb[2], HIGH)
gate_pin = cell.poly_contact(bn.nodes[0].centre, LOW, join=bn.gates[0])

# MET1 TRACKS
track(an.nodes[0].centre, wp.nodes[-1].centre, T0)                  # S0
track(s1_left, wq.nodes[-1].centre, LOW)                             # S1
track(ap.nodes[0].centre, wp.nodes[0].centre, HIGH)                  # S2
track(ap.nodes[2].centre, wq.nodes[0].centre, T3)                    # S3
track(gate_q, gn.nodes[0].centre, T3)                                # G
track(d_pad, d_via, LOW)                                             # D

# LABELS
for net, x, y in (("S0", an.nodes[0].centre, T0), ("S1", an.nodes[2].centre, LOW),
                  ("S2", ap.nodes[0].centre, HIGH), ("S3", ap.nodes[2].centre, T3)):
    cell.label("met1", net, x, y)
cell.pin("Q", "li1", *output)
cell.pin("D", "li1", *d_pin)
cell.pin("GATE", "li1", *gate_pin)
cell.well_labels()
cell.write(sys.argv[1])
