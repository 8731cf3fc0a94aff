import dataclasses
import math
import sys

import klayout.db as db

from .rules import load

RULES = load()
DBU = 0.001


def units(value):
    return int(round(value / DBU))


@dataclasses.dataclass
class Node:
    """A diffusion node of a strip, between gates or at an end."""

    net: str
    x1: float
    x2: float
    contact: tuple = None           # (x1, x2) of the licon column
    licons: list = dataclasses.field(default_factory=list)  # (y1, y2) of each licon

    @property
    def centre(self):
        """Centre of the licon column."""
        return round((self.contact[0] + self.contact[1]) / 2, 4)


@dataclasses.dataclass
class Strip:
    kind: str
    y1: float
    y2: float
    nodes: list
    gates: list                     # (x1, x2) of each gate


class Cell:
    def __init__(self, name, sites, kind="logic"):
        self.name = name
        self.kind = kind
        self.width = round(sites * RULES["row"]["site_width"], 6)
        self.height = RULES["row"]["height"]
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.npc_boxes = []
        self._profile()
        self._rails()

    # PRIMITIVES
    def layer(self, name):
        number, datatype = RULES["layers"][name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(db.Box(units(x1), units(y1), units(x2), units(y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(units(x), units(y))))

    def pin(self, name, layer, x1, y1, x2, y2):
        """A pin shape with its label at the centre; the drawing under it is the caller's."""
        self.box(f"{layer}_pin", x1, y1, x2, y2)
        self.label(f"{layer}_label", name, (x1 + x2) / 2, (y1 + y2) / 2)

    # TEMPLATE
    def _profile(self):
        profile = RULES["profile"][self.kind]
        side = profile["nwell_side"]
        for layer in ("nwell", "nsdm", "psdm", "areaid_standardc"):
            for bottom, top in profile[layer]:
                left, right = (-side, self.width + side) if layer == "nwell" else (0, self.width)
                self.box(layer, left, bottom, right, top)
        self.box("boundary", 0, 0, self.width, self.height)

    def _rails(self):
        rails = RULES["rails"]
        half_metal, half_li1 = rails["met1_width"] / 2, rails["li1_width"] / 2
        half_mcon = RULES["mcon"]["size"] / 2
        for net, y in (("VGND", 0.0), ("VPWR", self.height)):
            self.box("met1", 0, y - half_metal, self.width, y + half_metal)
            self.box("li1", 0, y - half_li1, self.width, y + half_li1)
            x = rails["mcon_offset"]
            while x + half_mcon <= self.width:
                self.box("mcon", x - half_mcon, y - half_li1, x + half_mcon, y + half_li1)
                x += rails["mcon_pitch"]
            self.pin(net, "met1", 0, y - half_metal, self.width, y + half_metal)

    def well_labels(self):
        """Body labels VPB on the nwell and VNB on the substrate, for cells whose netlist has them."""
        pitch = RULES["tracks"]["vertical"]["offset"]
        self.label("nwell_label", "VPB", pitch, self.height)
        self.label("pwell_label", "VNB", pitch, 0)

    # DEVICES
    def strip(self, kind, x, nets, gate_nets, width, gate_gaps=None, lengths=None, rows=None):
        """A diffusion strip from x, with nodes nets[0] gate nets[1] ... ; a net of None is an uncontacted node.

        gate_gaps gives the length of an uncontacted middle node; a contacted one is licon.11 + licon.1 + licon.11.
        lengths and rows, indexed by node, override a node's length and give its licons as (y1, y2) pairs in place
        of the full column; None keeps the default. A longer middle node keeps its contact centred, and a longer
        end node keeps it at the strip's end.
        Returns the strip, whose gate columns the caller extends and contacts."""
        budget, licon, poly = RULES["budget"], RULES["licon"], RULES["poly"]
        if width < RULES["device"]["min_width"] - 1e-9:
            raise ValueError(f"{self.name}: {kind} finger {width} is under the least width")
        y1, y2 = (budget["edge_margin"], budget["edge_margin"] + width) if kind == "n" else (budget["p_top"] - width, budget["p_top"])
        end = licon["diffusion_enclosure"] + licon["size"] + licon["gate_space"]
        middle = 2 * licon["gate_space"] + licon["size"]
        nodes, gates, cursor = [], [], x
        for index, net in enumerate(nets):
            first, last = index == 0, index == len(nets) - 1
            if net is None:
                length = poly["diffusion_overhang"] if first or last else (gate_gaps or poly["space"])
            else:
                length = end if first or last else middle
            if lengths and lengths[index] is not None:
                if lengths[index] < length - 1e-9:
                    raise ValueError(f"{self.name}: {kind} node {index} is shorter than {length}")
                extra, length = lengths[index] - length, lengths[index]
            else:
                extra = 0.0
            node = Node(net, cursor, cursor + length)
            if net is not None:
                left = cursor + (licon["diffusion_enclosure"] if first else licon["gate_space"])
                left += 0.0 if first else (extra if last else extra / 2)
                node.contact = (round(left, 4), round(left + licon["size"], 4))
                node.licons = rows[index] if rows and rows[index] is not None else self._licon_column(y1, y2)
                for bottom, top in node.licons:
                    if bottom < y1 + licon["diffusion_enclosure_end"] - 1e-9 or top > y2 - licon["diffusion_enclosure_end"] + 1e-9:
                        raise ValueError(f"{self.name}: {kind} node {index} licon {bottom}..{top} leaves its diffusion")
                    self.box("licon", left, bottom, left + licon["size"], top)
            nodes.append(node)
            cursor += length
            if not last:
                gates.append((cursor, cursor + RULES["device"]["length"]))
                cursor += RULES["device"]["length"]
        if len(gate_nets) != len(gates):
            raise ValueError(f"{self.name}: {len(gates)} gates but {len(gate_nets)} gate nets")
        self.box("diff", x, y1, cursor, y2)
        for x1, x2 in gates:
            self.box("poly", x1, y1 - poly["end_cap"], x2, y2 + poly["end_cap"])
        return Strip(kind, y1, y2, nodes, gates)

    def _licon_column(self, y1, y2):
        licon = RULES["licon"]
        pitch = licon["size"] + licon["space"]
        count = max(1, math.floor((y2 - y1 - 2 * licon["diffusion_enclosure_end"] - licon["size"]) / pitch + 1e-9) + 1)
        bottom = (y1 + y2) / 2 - (count * licon["size"] + (count - 1) * licon["space"]) / 2
        return [(round(bottom + index * pitch, 4), round(bottom + index * pitch + licon["size"], 4)) for index in range(count)]

    def gate_contact(self, x, y=None):
        """A poly licon centred at (x, y) with its poly pad, li1 pad and the row's npc band; returns the li1 pad."""
        licon = RULES["licon"]
        y = RULES["budget"]["gate_contact_y"] if y is None else y
        half = licon["size"] / 2
        self.box("licon", x - half, y - half, x + half, y + half)
        self.box("poly", x - half - licon["poly_enclosure"], y - half - licon["poly_enclosure_end"],
                 x + half + licon["poly_enclosure"], y + half + licon["poly_enclosure_end"])
        band = half + licon["npc_enclosure"]
        self.box("npc", 0, y - band, self.width, y + band)
        pad = (x - half, y - half - RULES["li1"]["licon_enclosure_end"], x + half, y + half + RULES["li1"]["licon_enclosure_end"])
        self.box("li1", *pad)
        return pad

    def poly_contact(self, x, y, join=None, wide=True, poly_wide=False):
        """A poly licon centred at (x, y) with its poly and li1 pads, the poly reaching the column join (x1, x2).

        wide lays the li1 pad along x and poly_wide the poly pad; the npc goes into one merged region at write time."""
        licon, end = RULES["licon"], RULES["li1"]["licon_enclosure_end"]
        half = licon["size"] / 2
        self.box("licon", x - half, y - half, x + half, y + half)
        side, cap = (licon["poly_enclosure_end"], licon["poly_enclosure"]) if poly_wide else (licon["poly_enclosure"], licon["poly_enclosure_end"])
        x1, x2 = x - half - side, x + half + side
        if join:
            x1, x2 = min(x1, join[0]), max(x2, join[1])
        self.box("poly", x1, y - half - cap, x2, y + half + cap)
        band = half + licon["npc_enclosure"]
        self.npc_boxes.append((x - band, y - band, x + band, y + band))
        pad = (x - half - end, y - half, x + half + end, y + half) if wide else (x - half, y - half - end, x + half, y + half + end)
        self.box("li1", *pad)
        return pad

    # WIRES
    def poly(self, x1, y1, x2, y2):
        self.box("poly", x1, y1, x2, y2)

    def li1(self, x1, y1, x2, y2):
        self.box("li1", x1, y1, x2, y2)
        return (x1, y1, x2, y2)

    def column(self, node, to=None):
        """li1 over a node's licons, reaching to the y given (a rail edge, or any other height)."""
        end = RULES["li1"]["licon_enclosure_end"]
        x1, x2 = node.contact
        low, high = node.licons[0][0] - end, node.licons[-1][1] + end
        if to is not None:
            low, high = min(low, to), max(high, to)
        self.box("li1", x1, low, x2, high)
        return (x1, low, x2, high)

    def to_rail(self, node):
        return self.column(node, 0.0 if node.net == "VGND" else self.height)

    def mcon(self, x, y, vertical=False):
        """An mcon centred at (x, y) with its met1 pad, the wider enclosure on the ends of the wire's direction."""
        half, mcon = RULES["mcon"]["size"] / 2, RULES["mcon"]
        across, along = half + mcon["met1_enclosure"], half + mcon["met1_enclosure_end"]
        self.box("mcon", x - half, y - half, x + half, y + half)
        pad = (x - across, y - along, x + across, y + along) if vertical else (x - along, y - across, x + along, y + across)
        self.box("met1", *pad)
        return pad

    def met1(self, x1, y1, x2, y2):
        self.box("met1", x1, y1, x2, y2)
        return (x1, y1, x2, y2)

    # OUTPUT
    def write(self, path=None):
        path = path or sys.argv[1]
        if self.npc_boxes:
            # Contacts closer than npc.2 share one npc shape, so the bands are closed over such gaps.
            space = units(RULES["licon"]["npc_space"]) // 2 + 1
            region = db.Region([db.Box(*(units(value) for value in box)) for box in self.npc_boxes])
            for cluster in region.sized(space).merged().each():
                self.top.shapes(self.layer("npc")).insert(cluster.bbox().enlarged(-space, -space))
        self.layout.write(path)
        return path
