from pathlib import Path

from javot.draw import RULES

SITE = round(RULES["row"]["site_width"] * 1000)
HEIGHT = round(RULES["row"]["height"] * 1000)
WIDTHS = {"jv_inv_1": 3, "jv_nand2_1": 3, "jv_tap_1": 1, "jv_fill_1": 1, "jv_fill_2": 2}
HEADER = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN {name} ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( {width} {height} ) ;
"""


# PLACEMENTS
# Coordinates are DEF units (nm). A row's orientation is N for even rows and FS for odd ones, as a floorplan makes them.
def orientation(row):
    return "N" if row % 2 == 0 else "FS"


def cell(master, x, row):
    return (master, x, row * HEIGHT, orientation(row))


def fill(start, end, row):
    """Fillers over the sites from start to end, so the nwell runs on unbroken."""
    placed, x = [], start
    while x + SITE <= end:
        master = "jv_fill_2" if x + 2 * SITE <= end else "jv_fill_1"
        placed.append(cell(master, x, row))
        x += WIDTHS[master] * SITE
    return placed


def row_of(row, sites, cells):
    """A full row: cells at their x, fillers in every gap up to sites sites."""
    placed, cursor = [], 0
    for master, x in sorted(cells, key=lambda item: item[1]):
        placed += fill(cursor, x, row)
        placed.append(cell(master, x, row))
        cursor = max(cursor, x + WIDTHS[master] * SITE)
    return placed + fill(cursor, sites * SITE, row)


# DEF TEXT
# A routed block's DEF has a VIAS section ahead of COMPONENTS and a PINS section after it.
VIAS = """VIAS 1 ;
    - via_1600_480 + VIARULE M1M2_PR + CUTSIZE 150 150 + LAYERS met1 via met2 + CUTSPACING 170 170 + ROWCOL 1 5 ;
END VIAS"""
PINS = """PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL + PLACED ( 0 1000 ) N ;
END PINS"""


def text(placements, rows=1, sites=40, name="taps_case", starts=None, routed=False):
    """starts gives each row's x, 0 for every row by default."""
    starts = starts or [0] * rows
    lines = [HEADER.format(name=name, width=max(starts) + sites * SITE, height=rows * HEIGHT)]
    lines += [f"ROW ROW_{row} jv_7t {starts[row]} {row * HEIGHT} {orientation(row)} DO {sites} BY 1 STEP {SITE} 0 ;" for row in range(rows)]
    if routed:
        lines.append(VIAS)
    lines.append(f"COMPONENTS {len(placements)} ;")
    for index, (master, x, y, orient) in enumerate(placements):
        lines.append(f"    - cell_{index} {master} + PLACED ( {x} {y} ) {orient} ;")
    lines.append("END COMPONENTS")
    if routed:
        lines.append(PINS)
    lines += ["", "END DESIGN", ""]
    return "\n".join(lines)


def write(folder, name, placements, **options):
    path = Path(folder) / f"{name}.def"
    path.write_text(text(placements, name=name, **options))
    return path


# CASES
def limit(inverter_x):
    """One row: a tap at the left, fillers, and an inverter whose p diffusion reaches about 15 um from the tap."""
    return [cell("jv_tap_1", 0, 0)] + fill(SITE, 30 * SITE, 0) + [cell("jv_inv_1", inverter_x, 0)]


def two_taps(inverter_site, taps_first):
    """One row of 61 sites: taps at both ends and an inverter between them, listed taps first or last."""
    placed = row_of(0, 61, [("jv_tap_1", 0), ("jv_inv_1", inverter_site * SITE), ("jv_tap_1", 60 * SITE)])
    taps = [item for item in placed if item[0] == "jv_tap_1"]
    others = [item for item in placed if item[0] != "jv_tap_1"]
    return taps + others if taps_first else others + taps


def two_inverters(near_first):
    """One row: a tap at the left and inverters 2.3 um and 9.2 um from it, listed near or far first."""
    near, far = ("jv_inv_1", 5 * SITE), ("jv_inv_1", 20 * SITE)
    placed = row_of(0, 30, [("jv_tap_1", 0), near, far])
    inverters = [item for item in placed if item[0] == "jv_inv_1"]
    inverters.sort(key=lambda item: item[1], reverse=not near_first)
    return [item for item in placed if item[0] != "jv_inv_1"] + inverters


def flipped_pair():
    """Rows 0 and 1 share an nwell. Row 0's tap is the only n tap; row 1's tap ties only its substrate band."""
    return (row_of(0, 30, [("jv_tap_1", 0)])
            + row_of(1, 30, [("jv_inv_1", SITE), ("jv_tap_1", 25 * SITE)]))


def untapped_well():
    """Three rows with one tap, in row 0: the nwell of row 2 and the substrate of rows 1 and 2 have none."""
    return (row_of(0, 30, [("jv_tap_1", 0)])
            + row_of(1, 30, [("jv_inv_1", 2 * SITE)])
            + row_of(2, 30, [("jv_inv_1", 2 * SITE)]))


def detour():
    """Row 0 has a gap between its tap and an inverter, so their nwell joins only through row 1 above."""
    return [cell("jv_tap_1", 0, 0), cell("jv_inv_1", 10 * SITE, 0)] + fill(0, 30 * SITE, 1)


def pattern():
    """One row with taps every 30 sites, as tapcell gives the outer rows."""
    return row_of(0, 70, [("jv_tap_1", 0), ("jv_tap_1", 30 * SITE), ("jv_tap_1", 60 * SITE), ("jv_inv_1", 10 * SITE)])


def shifted_rows(starts, taps_first):
    """Two rows from the x given in starts, each with taps 1 and 21 sites (row 0) or 2 and 22 sites (row 1) past
    the row start and an inverter between them, listed taps first or last and in reverse."""
    placed = []
    for row, (start, tap) in enumerate(zip(starts, (1, 2))):
        cells = row_of(row, 30, [("jv_tap_1", tap * SITE), ("jv_inv_1", 10 * SITE), ("jv_tap_1", (tap + 20) * SITE)])
        placed += [(master, x + start, y, orient) for master, x, y, orient in cells]
    taps = [item for item in placed if item[0] == "jv_tap_1"]
    others = [item for item in placed if item[0] != "jv_tap_1"]
    return taps + others if taps_first else others[::-1] + taps[::-1]


def fills_only():
    return [cell("jv_tap_1", 0, 0)] + fill(SITE, 20 * SITE, 0)


# GARBLED FILES
PLACED = fills_only() + [cell("jv_inv_1", 20 * SITE, 0)]
GOOD = text(PLACED)
ROUTED = text(PLACED, routed=True)
LAST = f"- cell_{len(PLACED) - 1} jv_inv_1 + PLACED ( {20 * SITE} 0 ) N ;"
ROW = f"ROW ROW_0 jv_7t 0 0 N DO 40 BY 1 STEP {SITE} 0 ;"
GARBLED = {
    "count": GOOD.replace(f"COMPONENTS {len(PLACED)} ;", f"COMPONENTS {len(PLACED) + 1} ;"),
    "unplaced": GOOD.replace(LAST, f"- cell_{len(PLACED) - 1} jv_inv_1 + UNPLACED ;"),
    "orientation": GOOD.replace(LAST, LAST.replace(") N ;", ") E ;")),
    "coordinate": GOOD.replace(LAST, LAST.replace(f"( {20 * SITE} 0 )", f"( {20 * SITE}.5 0 )")),
    "master": GOOD.replace(LAST, LAST.replace("jv_inv_1", "jv_absent_1")),
    "units": GOOD.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""),
    "truncated": GOOD[:GOOD.index("END COMPONENTS")],
    "noise": "\x00\x01\x02 COMPONENTS \xff",
    "row": GOOD.replace(ROW, ROW.replace(" 0 0 N ", " 0.5 0 N ")),
    "bare_row": GOOD.replace(ROW, "ROW ROW_0 ;"),
    "vias": ROUTED.replace(f"COMPONENTS {len(PLACED)} ;", "COMPONENTS twelve ;"),
    "no_row": GOOD.replace(ROW + "\n", ""),
    "tap_off_row": GOOD.replace(ROW, ROW.replace(" 0 0 N ", f" 0 {HEIGHT} N ")),
}
