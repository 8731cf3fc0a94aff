import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

from benches import balance
from javot import ROOT, characterize, liberty, logic, spice
from javot.rules import library, load

WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.8, 0.875)  # um, each of the two pfet fingers; 0.875 is the widest over a gate contact
LIBRARY_WIDTH = 0.6
CORNERS = ("tt", "ss", "sf", "fs")
TABLE_CORNERS = ("tt", "ss")
VDD = 1.8
TEMPERATURE = 25
RING_STAGES = 7
RING_STOP = 12.0                    # ns
RING_SETTLE = 4.0                   # ns before the ring is measured
RING_STEP = 2                       # ps
CHAIN_STOP = balance.STOP + 1.0     # ns; the kit's maj3_1 falls after the balance bench's stop at ss
WORK = ROOT / "build" / "study" / "sizing"
KIT = ROOT / "build" / "study" / "kit"
CONFIG = ROOT / "study" / "sizing.toml"
DOC = ROOT / "doc" / "sizing.rst"
KIT_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
COMMAND = "make study"


class StudyError(Exception):
    pass


def tag(width):
    return f"w{round(width * 1000):04d}"


def run(command, **options):
    done = subprocess.run(command, capture_output=True, text=True, **options)
    if done.returncode:
        raise StudyError(f"{' '.join(map(str, command))} exited with {done.returncode}: {(done.stdout + done.stderr)[-600:]}")
    return done.stdout


# LAYOUTS
def extract_widths():
    """Draw, match and extract jv_inv_1 at every width; returns {width: netlist}."""
    schematic = (ROOT / "cells" / "jv_inv_1" / "jv_inv_1.cdl").read_text()
    pull_up = re.compile(r"^(MP0 .* w=)[\d.]+", re.M)
    if not pull_up.search(schematic):
        raise StudyError("jv_inv_1.cdl has no MP0 line with a width")
    netlists = {}
    for width in WIDTHS:
        folder = WORK / tag(width)
        folder.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, PYTHONPATH=str(ROOT))
        run([sys.executable, ROOT / "cells" / "jv_inv_1" / "jv_inv_1.py", folder / "jv_inv_1.gds", "--pfet-width", str(width)],
            env=environment)
        (folder / "jv_inv_1.cdl").write_text(pull_up.sub(lambda match: f"{match[1]}{width:g}", schematic))
        run(["signoff", "extract", CONFIG.relative_to(ROOT), "-D", f"width={tag(width)}", "--to", folder.relative_to(ROOT),
             "--out", (folder / "signoff").relative_to(ROOT), "jv_inv_1"], cwd=ROOT)
        netlists[width] = folder / "jv_inv_1.spice"
    return netlists


def extract_kit():
    names = list(balance.KIT.values())
    run(["signoff", "extract", CONFIG.relative_to(ROOT), "--to", KIT.relative_to(ROOT), "--out", (KIT / "signoff").relative_to(ROOT),
         *names], cwd=ROOT)
    return {name: KIT / f"{name}.spice" for name in names}


def renamed(path, old, new):
    """A netlist's text with its subcircuit renamed, so several widths share one deck."""
    text = Path(path).read_text()
    count = len(re.findall(rf"^\.(subckt|ends)\s+{re.escape(old)}\b", text, re.M | re.I))
    if count != 2:
        raise StudyError(f"{path}: {count} .subckt/.ends lines of {old}")
    return re.sub(rf"^(\.(?:subckt|ends)\s+){re.escape(old)}\b", rf"\g<1>{new}", text, flags=re.M | re.I)


# DECKS
def ring(prefix, subckt):
    """The paper's seven-stage ring of inverters, kicked from one node."""
    lines = [f"* {prefix}: seven-stage ring"]
    for stage in range(RING_STAGES):
        net_in, net_out = f"{prefix}_r{stage}", f"{prefix}_r{(stage + 1) % RING_STAGES}"
        lines.append(f"x{prefix}_ring{stage} {net_in} 0 0 vdd vdd {net_out} {subckt}")
    return lines + [f".ic v({prefix}_r0)=0"]


def ring_measures(prefix):
    """Control lines for one ring: each edge is timed after an anchor crossing, so trig and targ fall on the same edge."""
    node, low, high, half = f"v({prefix}_r0)", f"{0.1 * VDD:.4g}", f"{0.9 * VDD:.4g}", f"{0.5 * VDD:.4g}"
    return [
        f"meas tran {prefix}_top when {node}={high} rise=1 td={RING_SETTLE}n",
        f"meas tran {prefix}_bottom when {node}={low} fall=1 td={RING_SETTLE}n",
        f"meas tran {prefix}_fall trig {node} val={high} fall=1 td=$&{prefix}_top targ {node} val={low} fall=1 td=$&{prefix}_top",
        f"meas tran {prefix}_rise trig {node} val={low} rise=1 td=$&{prefix}_bottom targ {node} val={high} rise=1 td=$&{prefix}_bottom",
        f"meas tran {prefix}_period trig {node} val={half} rise=1 td=$&{prefix}_bottom targ {node} val={half} rise=2 td=$&{prefix}_bottom",
        f"meas tran {prefix}_low min {node} from={RING_SETTLE}n to={RING_STOP}n",
        f"meas tran {prefix}_high max {node} from={RING_SETTLE}n to={RING_STOP}n",
    ]


def header(corner, title):
    try:
        models = characterize.models({"process": corner})
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    return [f"* {title}", *models, f".temp {TEMPERATURE}", f".param vdd={VDD}", ".option klu", "vsupply vdd 0 {vdd}"]


def session(corner, netlists, kit):
    """Two circuits for one corner, each a file: rings of every width, and FO4 chains of every width and,
    at the table corners, of the javot and kit cells. Returns {file name: text}."""
    entries = library()
    inverter = entries["jv_inv_1"]
    arc = logic.arcs(inverter)[0]
    ports = balance.order("jv_inv_1")
    rings = header(corner, f"rings at {corner}")
    chains = header(corner, f"FO4 chains at {corner}")
    control, measures = [], []
    for width, path in netlists.items():
        subckt = f"jv_inv_1_{tag(width)}"
        rings.append(renamed(path, "jv_inv_1", subckt))
        chains.append(renamed(path, "jv_inv_1", subckt))
        rings += ring(f"{tag(width)}_ring", subckt)
        control += ring_measures(f"{tag(width)}_ring")
        path, loads = balance.chain(f"{tag(width)}_fo4", subckt, ports, inverter, arc)
        chains += path + loads
        measures += balance.measures(f"{tag(width)}_fo4", arc, stop=CHAIN_STOP)
    if corner in TABLE_CORNERS:
        cells = balance.drawn(entries)
        chains += [f'.include "{characterize.EXTRACTED / (cell + ".spice")}"' for cell in cells]
        chains += [f'.include "{kit[balance.KIT[cell]]}"' for cell in balance.CELLS]
        body, meas = balance.body(cells, entries, probes=True, stop=CHAIN_STOP)
        chains += body
        measures += meas
        body, meas = balance.body(cells, entries, prefix="capacitor_", loads=balance.capacitances(balance.LOAD_LIBERTY, cells),
                                  stop=CHAIN_STOP)
        chains += body
        measures += meas
        kit_ports = {cell: spice.ports(kit[balance.KIT[cell]], balance.KIT[cell]) for cell in balance.CELLS}
        body, meas = balance.body(balance.CELLS, entries, names=balance.KIT, ports=kit_ports, probes=True, prefix="kit_",
                                  stop=CHAIN_STOP)
        chains += body
        measures += meas
    rings += [f".tran {RING_STEP}p {RING_STOP}n", ".end"]
    chains += [f".tran {balance.STEP}p {CHAIN_STOP:.4g}n", *measures, ".end"]
    deck = [f"* sizing study at {corner}", ".control", "set num_threads=1", "set ngbehavior=hsa", "source rings.cir", "run", *control,
            "source chains.cir", "run", "quit", ".endc", ".end"]
    return {"rings.cir": "\n".join(rings) + "\n", "chains.cir": "\n".join(chains) + "\n", "session.sp": "\n".join(deck) + "\n"}


def simulate(corner, files):
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    log = run(["ngspice", "-b", "session.sp"], cwd=folder)
    (folder / "session.log").write_text(log)
    try:
        return spice.values(log)
    except spice.SpiceError as error:
        raise StudyError(f"{corner}: {error}") from None


def logged(corner):
    path = WORK / corner / "session.log"
    try:
        return spice.values(path.read_text())
    except OSError:
        raise StudyError(f"{path}: no session log; run the study first") from None
    except spice.SpiceError as error:
        raise StudyError(f"{corner}: {error}") from None


# ANALYSIS
def crossing(points):
    """The x where y crosses zero, by linear interpolation between neighbours; None when y keeps one sign."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if y1 == 0:
            return x1
        if (y1 < 0) != (y2 < 0):
            return x1 + (x2 - x1) * y1 / (y1 - y2)
    return points[-1][0] if points and points[-1][1] == 0 else None


def sweep(found):
    """Per width: ring rise, fall, period (ps), low and high levels (% of vdd), and FO4 tplh, tphl (ps) and signed skew (%)."""
    rows = []
    for width in WIDTHS:
        ring_tag, chain_tag = f"{tag(width)}_ring", f"{tag(width)}_fo4"
        tplh, tphl = (spice.need(found, f"{chain_tag}_{edge}") * 1e12 for edge in ("tplh", "tphl"))
        rows.append({
            "width": width,
            "rise": spice.need(found, f"{ring_tag}_rise") * 1e12,
            "fall": spice.need(found, f"{ring_tag}_fall") * 1e12,
            "period": spice.need(found, f"{ring_tag}_period") * 1e12,
            "low": 100 * spice.need(found, f"{ring_tag}_low") / VDD,
            "high": 100 * spice.need(found, f"{ring_tag}_high") / VDD,
            "tplh": tplh, "tphl": tphl, "skew": 100 * (tplh - tphl) / ((tplh + tphl) / 2),
        })
    return rows


def balanced_widths(rows):
    """(ring width with equal rise and fall and a 10% to 90% swing, FO4 width with equal delays), per finger."""
    swinging = [row for row in rows if row["low"] <= 10 and row["high"] >= 90]
    ring_width = crossing([(row["width"], row["rise"] - row["fall"]) for row in swinging])
    fo4_width = crossing([(row["width"], row["skew"]) for row in rows])
    return ring_width, fo4_width


# LIBERTY SLEW INDEX
def timing_of(group, arc):
    """The timing group of an arc: its own `when` group where the pin has several side states, else the default."""
    pins = {pin.name: pin for pin in group.all("pin")}
    groups = [timing for timing in pins[arc.output].all("timing") if timing.get("related_pin") == arc.related]
    conditional = [timing for timing in groups if timing.get("when")]
    wanted = [timing for timing in conditional if timing.get("when") == logic.condition(arc.side)] if conditional else groups
    if len(wanted) != 1:
        raise StudyError(f"{group.name}: {len(wanted)} timing groups for {arc.related} with {logic.condition(arc.side) or 'no side'}")
    return wanted[0], float(pins[arc.related].get("capacitance"))


def slew_skews(path, cells, entries):
    """{(cell, label): (slews, [signed skew % at each slew])} at four of the related pin's own inputs."""
    groups = {group.name: group for group in liberty.read(path).all("cell")}
    found = {}
    for cell in cells:
        if cell not in groups:
            raise StudyError(f"{path}: no cell {cell}")
        for label, arc in balance.labelled(entries[cell]):
            timing, capacitance = timing_of(groups[cell], arc)
            tables = {table.kind: liberty.values_of(table) for table in timing.groups}
            slews = tables["cell_rise"][0]
            load = balance.FANOUT * capacitance
            values = []
            for slew in slews:
                rise, fall = (liberty.lookup(*tables[kind], slew, load) for kind in ("cell_rise", "cell_fall"))
                values.append(100 * (rise - fall) / ((rise + fall) / 2))
            found[(cell, label)] = (slews, values)
    return found


# SECOND-LEVEL LOADS
def load_rows(found, cells, entries):
    """[cell, arc, skew with copies, skew with capacitors, change] of every arc, signed %."""
    rows = []
    for cell in cells:
        for label, _ in balance.labelled(entries[cell]):
            skews = []
            for prefix in ("", "capacitor_"):
                tag_ = f"{prefix}{cell.removeprefix('jv_')}_{label}"
                tplh, tphl = (spice.need(found, f"{tag_}_{edge}") for edge in ("tplh", "tphl"))
                skews.append(100 * (tplh - tphl) / ((tplh + tphl) / 2))
            rows.append([cell, label, f"{skews[0]:+.3f}", f"{skews[1]:+.3f}", f"{skews[1] - skews[0]:+.3f}"])
    return rows


# KIT COMPARISON
def kit_area(name):
    path = Path(os.environ.get("PDK_ROOT", "")) / KIT_LEF
    try:
        text = path.read_text()
    except OSError:
        raise StudyError(f"{path}: no kit LEF") from None
    match = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not match:
        raise StudyError(f"{path}: no SIZE for {name}")
    return float(match[1]) * float(match[2])


def comparison(found, cell, entries, prefix=""):
    """(worst |skew| %, mean FO4 delay ps, energy per cycle fJ, input capacitance fF) over a cell's arcs."""
    skews, delays, energies, capacitances = [], [], [], []
    for label, _ in balance.labelled(entries[cell]):
        tag_ = f"{prefix}{cell.removeprefix('jv_')}_{label}"
        tplh, tphl = (spice.need(found, f"{tag_}_{edge}") * 1e12 for edge in ("tplh", "tphl"))
        skews.append(balance.skew(tplh, tphl))
        delays.append((tplh + tphl) / 2)
        energies.append(abs(spice.need(found, f"{tag_}_charge")) * VDD * 1e15)
        capacitances.append(abs(spice.need(found, f"{tag_}_probe_charge")) / VDD * 1e15)
    return max(skews), sum(delays) / len(delays), sum(energies) / len(energies), sum(capacitances) / len(capacitances)


# DOCUMENT
def table(header, rows):
    """A reStructuredText simple table."""
    cells = [header] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip()
    return [rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule]


def signed(value):
    return f"{value:+.1f}"


def document(results, slews, kit_rows, loads):
    """The text of doc/sizing.rst from the study's figures."""
    widths = {corner: balanced_widths(results[corner]) for corner in CORNERS}
    library_rows = {corner: next(row for row in results[corner] if row["width"] == LIBRARY_WIDTH) for corner in CORNERS}
    ring_tt, fo4_tt = widths["tt"]
    ring_ss, fo4_ss = widths["ss"]
    nand2_skews = " and ".join(
        f"{', '.join(f'{signed(chain[key])}% ({key[1].upper()})' for key in chain if key != 'slew' and key[0] == 'jv_nand2_1')} at {corner}"
        for corner, (_, chain) in slews.items())

    def width(value):
        return "none in the sweep" if value is None else f"{value:.3f} um ({2 * value:.2f} um in all)"

    text = [
        ".. Generated by make study (study/sizing.py) from the extracted layouts; do not edit.",
        "",
        "Sizing",
        "======",
        "",
        f"jv_inv_1 is sized for equal FO4 delay on its extracted layout. Its pfet is two fingers of "
        f"{LIBRARY_WIDTH} um beside the output contact and its nfet one finger of 0.42 um, the width that the row's n "
        "region holds. The other logic cells are derived from this inverter. Every figure on this page is written by "
        f"``{COMMAND}``, which draws jv_inv_1 at each pfet finger width with its own layout script, extracts it with "
        "``signoff extract`` (Magic, wiring capacitance), and runs one ngspice session per corner with the kit's "
        f"combined models at {VDD} V and {TEMPERATURE} C.",
        "",
        "Inverter sweep",
        "--------------",
        "",
        "Each width is simulated in two fixtures. The ring is the seven-stage ring oscillator of the paper "
        "(Subthreshold Design Space Exploration for Gaussian Normal Basis Multiplier, Section III.A), with rise and "
        "fall times taken from 10% to 90% on one node after 4 ns. The FO4 chain is the balance bench's own: the "
        "inverter is driven by a copy that also drives three more, and drives four copies that are each loaded by four "
        "more. Delays are taken at 50%, and skew is (tplh - tphl) over their mean. The study keeps these sixteen "
        "second-level copies, because it runs at corners and widths that have no committed Liberty. The balance "
        "bench replaces each group of four by a capacitor of four input capacitances from the committed tt Liberty, "
        "and the section on second-level loads below gives the difference.",
        "",
    ]
    for corner in CORNERS:
        rows = [[f"{row['width']:.3f}", f"{2 * row['width']:.2f}", f"{row['rise']:.1f}", f"{row['fall']:.1f}",
                 f"{row['period']:.0f}", f"{row['low']:.1f}", f"{row['high']:.1f}", f"{row['tplh']:.1f}",
                 f"{row['tphl']:.1f}", signed(row["skew"])] for row in results[corner]]
        text += [f"Corner {corner}:", ""]
        text += table(["finger um", "total um", "ring rise ps", "ring fall ps", "period ps", "low %", "high %",
                       "FO4 tplh ps", "FO4 tphl ps", "skew %"], rows)
        text.append("")
    rows = [[corner, width(widths[corner][0]), width(widths[corner][1]), signed(library_rows[corner]["skew"])] for corner in CORNERS]
    text += [
        "The two balanced widths per finger, interpolated linearly between sweep points:",
        "",
        *table(["corner", "ring: equal rise and fall", "FO4: equal delays", f"FO4 skew at {LIBRARY_WIDTH} um"], rows),
        "",
        "Ring and FO4 widths",
        "-------------------",
        "",
        "The ring width balances transition times, and the FO4 width balances delays, so the two differ. Equal 10% to "
        "90% times need equal pull-up and pull-down currents into the same load. A delay is taken from the input's "
        "50% point, and the output only starts to move once the input passes the inverter's switching threshold. "
        "A wider pfet raises that threshold above half supply, which delays the falling output and advances the "
        "rising one. The effect grows with the input transition time, and the FO4 chain's input edges are slower "
        "than the ring's, so equal delays come at a narrower pfet than equal transitions.",
        "",
        f"At tt the ring balances at {width(ring_tt)} and the FO4 chain at {width(fo4_tt)}. At ss they are "
        f"{width(ring_ss)} and {width(fo4_ss)}. At 1.8 V every width swings beyond 10% and 90% of the supply at "
        "every corner, because the nodes overshoot the rails through the gate-drain capacitance of the next stage. "
        "The paper's swing criterion, which sets the width in subthreshold, bounds nothing here.",
        "",
        "The library takes the FO4 width, centred between tt and ss, rounded to the 5 nm grid: "
        f"{LIBRARY_WIDTH} um per finger. The specification's balance rows are FO4 delay rows. At 0.7 um, the sweep "
        f"point nearest the ring width, the FO4 skew is {signed(next(row['skew'] for row in results['tt'] if row['width'] == 0.7))}% "
        f"at tt and {signed(next(row['skew'] for row in results['ss'] if row['width'] == 0.7))}% at ss. "
        "At sf and fs one device type is fast and the other slow, so no width balances them, and the skew there is "
        "a property of the process, as the paper found with its worst cases.",
        "",
        "The design review expected more than 10% of FO4 skew at the ring width, from schematic runs. The extracted "
        "layout gives less. The schematic deck (study/fo4_sweep.sp) has no junction or wiring capacitance, which "
        "the extracted netlists carry, and this study does not separate that from the other differences.",
        "",
        "Derived gates",
        "-------------",
        "",
        "The paper's method keeps the inverter's p to n ratio and multiplies each series stack by its depth "
        "(Section II and Section III.B). With Wn = 0.42 um and Wp = "
        f"{2 * LIBRARY_WIDTH:.2f} um the ratio is {2 * LIBRARY_WIDTH / 0.42:.2f}. The row's n region holds one "
        "0.42 um finger and has room for one li1 level only, so a stack of two 0.84 um nfets would need two folded "
        "stacks with their middle node routed over the diffusion. The two-input gates therefore take half drive:",
        "",
        *table(["cell", "full drive", "half drive, as derived", "drawn"], [
            ["jv_nand2_1", "n 0.84 series, p 1.20", "n 0.42 series, p 0.60", "n 0.42 series, p 0.75"],
            ["jv_nor2_1", "n 0.42, p 2.40 series", "n 0.42, p 1.20 series", "not drawn"],
            ["jv_maj3_1", "n 0.84, p 2.40 stacks", "n 0.42, p 1.20 stacks", "n 0.42, p 0.875 stacks"],
        ]),
        "",
        "jv_nand2_1 keeps the 0.75 um pfets chosen in the schematic runs of the template note, where the input "
        "next to ground (B) rose slowly at the plain half-drive width, because the output also charges the "
        "stack's middle node. On the extracted cell its FO4 skews are "
        f"{nand2_skews}. jv_nor2_1's 1.2 um series "
        "pfets each need two 0.6 um fingers, so its planned fold is two mirrored series stacks (five sites "
        "against the kit's three). jv_maj3_1 keeps one finger per stack device: 0.42 um nfets and 0.875 um "
        "pfets, the widest finger over the gate contact row, in place of the derived 1.2 um. Its output "
        "inverter (n 0.42 um, p 0.84 um) then sets the balance of the two stages, and the template note "
        "gives the fold.",
        "",
        "Skew over the slew index",
        "------------------------",
        "",
        "The skew moves with the input edge. These tables are looked up in the committed Liberty at a load of "
        "four of the related pin's own inputs, over the table's slew index. The last row gives the skew of the FO4 "
        "chain at the same corner, with its input edge's mean 20% to 80% time.",
        "",
    ]
    for corner, (found_slews, chain) in slews.items():
        keys = list(found_slews)
        index = found_slews[keys[0]][0]
        header = ["slew ns"] + [f"{cell} {label}" for cell, label in keys]
        rows = [[f"{slew:g}"] + [signed(found_slews[key][1][at]) for key in keys] for at, slew in enumerate(index)]
        rows.append([f"chain {chain['slew']:.3f}"] + [signed(chain[key]) for key in keys])
        text += [f"Corner {corner}, skew in %:", "", *table(header, rows), ""]
    text += [
        "The Liberty skew at the chain's own input edge is not the chain's skew. A table entry is taken with a "
        "straight ramp at the input and a fixed capacitor at the output, while the chain's edge comes from a real "
        "driver and its loads switch. The bench row balance_inv_liberty bounds the difference for jv_inv_1's delays "
        "and transitions.",
        "",
        "Second-level loads",
        "------------------",
        "",
        "Each arc of the library cells was run twice in the same session, once with the sixteen second-level copies "
        "and once with the balance bench's capacitors, four times the committed tt Liberty capacitance of the pin "
        "that each group is driven on. The capacitors take no Miller charge from the load's switching output, and "
        "at ss their value is about 2% high. Signed skew in %, and the change in points:",
        "",
    ]
    for corner, rows in loads.items():
        text += [f"Corner {corner}:", "", *table(["cell", "arc", "copies", "capacitors", "change"], rows), ""]
    text += [
        "Against the kit",
        "---------------",
        "",
        "The same chain was run on sky130_fd_sc_hd inv_1, nand2_1 and maj3_1, extracted by ``signoff extract``. "
        "Skew is the worst arc's \\|tplh - tphl\\| over their mean. Delay, energy and input capacitance are means "
        "over the arcs. Energy per cycle is the charge that the cell under test draws from its own supply over one "
        "rising and one falling input, times the supply, so it includes its FO4 load. Input capacitance is the "
        "charge into one more copy's switching input over the swing. Area is the cell outline.",
        "",
    ]
    for corner, rows in kit_rows.items():
        text += [f"Corner {corner}:", "", *table(["cell", "skew %", "FO4 delay ps", "energy fJ", "input fF", "area um2"], rows), ""]
    text += [
        "This table gates nothing. The kit's cells are not sized for equal delays, and their pfets are "
        "high-threshold devices (pfet_01v8_hvt).",
        "",
    ]
    return "\n".join(text)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.sizing")
    parser.add_argument("--out", default=DOC)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice sessions at once")
    parser.add_argument("--logs", action="store_true", help="rewrite the note from the last run's session logs")
    options = parser.parse_args(argv)
    try:
        entries = library()
        if options.logs:
            found = {corner: logged(corner) for corner in CORNERS}
        else:
            netlists = extract_widths()
            kit = extract_kit()
            decks = {corner: session(corner, netlists, kit) for corner in CORNERS}
            with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
                found = dict(zip(decks, pool.map(lambda corner: simulate(corner, decks[corner]), decks)))
        results = {corner: sweep(found[corner]) for corner in CORNERS}
        cells = balance.drawn(entries)
        slews, kit_rows, loads = {}, {}, {}
        for corner in TABLE_CORNERS:
            path = ROOT / characterize.corners()[corner]["lib"][0]
            chain = {}
            inputs = []
            for cell in cells:
                for label, _ in balance.labelled(entries[cell]):
                    prefix = f"{cell.removeprefix('jv_')}_{label}"
                    tplh, tphl = (spice.need(found[corner], f"{prefix}_{edge}") for edge in ("tplh", "tphl"))
                    chain[(cell, label)] = 100 * (tplh - tphl) / ((tplh + tphl) / 2)
                    inputs += [spice.need(found[corner], f"{prefix}_slew_{edge}") * 1e9 for edge in ("rise", "fall")]
            chain["slew"] = sum(inputs) / len(inputs)
            slews[corner] = (slew_skews(path, cells, entries), chain)
            loads[corner] = load_rows(found[corner], cells, entries)
            rows = []
            for cell in balance.CELLS:
                kit_figures = comparison(found[corner], cell, entries, prefix="kit_")
                if cell in cells:
                    ours = comparison(found[corner], cell, entries)
                    area = entries[cell]["sites"] * load()["row"]["site_width"] * load()["row"]["height"]
                    rows.append([cell, *(f"{value:.1f}" for value in ours), f"{area:.2f}"])
                else:
                    rows.append([cell, "not drawn", "", "", "", ""])
                rows.append([balance.KIT[cell], *(f"{value:.1f}" for value in kit_figures), f"{kit_area(balance.KIT[cell]):.2f}"])
            kit_rows[corner] = rows
        Path(options.out).write_text(document(results, slews, kit_rows, loads))
    except (StudyError, balance.BalanceError, spice.SpiceError, liberty.LibertyError, OSError) as error:
        print(f"study.sizing: {error}", file=sys.stderr)
        return 1
    print(f"study.sizing: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
