import sys

from javot.draw import RULES, Cell

cell = Cell("jv_tap_1", sites=1, kind="tap")
profile, licon, li1 = RULES["profile"]["tap"], RULES["licon"], RULES["li1"]
implant, well = RULES["implant"]["diffusion_enclosure"], RULES["well"]
x1 = RULES["tracks"]["vertical"]["offset"] - licon["size"] / 2
x2 = x1 + licon["size"]
nwell_bottom = profile["nwell"][0][0]

# SUBSTRATE TIE
bottom = profile["psdm"][0][0] + implant
top = nwell_bottom - well["ptap_space"]
cell.box("tap", x1, bottom, x2, top)
contact = bottom + licon["tap_enclosure_end"]
cell.box("licon", x1, contact, x2, contact + licon["size"])
cell.li1(x1, 0.0, x2, contact + licon["size"] + li1["licon_enclosure_end"])

# WELL TIE
bottom = profile["nsdm"][1][0] + implant
top = profile["nsdm"][1][1] - implant
cell.box("tap", x1, bottom, x2, top)
contact = bottom + licon["tap_enclosure_end"]
cell.box("licon", x1, contact, x2, contact + licon["size"])
cell.li1(x1, contact - li1["licon_enclosure_end"], x2, cell.height)

cell.write(sys.argv[1])
