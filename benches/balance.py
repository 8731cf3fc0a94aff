import argparse
import sys
from pathlib import Path

from javot import ROOT, liberty, logic, rules, spice
from javot.rules import RuleError, library

CELLS = ("jv_inv_1", "jv_nand2_1", "jv_maj3_1")  # the central cells' deck, which also runs the mismatch samples
OTHERS = ("jv_buf_2",)              # the second deck, at tt and ss only
KIT = {"jv_inv_1": "sky130_fd_sc_hd__inv_1", "jv_nand2_1": "sky130_fd_sc_hd__nand2_1", "jv_maj3_1": "sky130_fd_sc_hd__maj3_1"}
FANOUT = 4
EDGE = 0.1                          # ns, 0 to 100% ramp of the launch source
RISE_AT = 0.2                       # ns

# The falling launch stays 2 ns after the rising one. jv_maj3_1's floating mirror node keeps the charge that
# the rising edge coupled in, and a gap of 1.3 ns moved its arcs' skews by up to 0.35 points.
FALL_AT = 2.2                       # ns
STOP = 3.7                          # ns, 0.2 ns past the last measured crossing at ss
STEP = 5                            # ps; 20 ps moves the inverter skew by a point
LIMIT = 10.0                        # %, the specification's bound, for the printed misses
DECK = ROOT / "benches" / "balance.sp"
LOAD_LIBERTY = ROOT / "lib" / "javot__tt_025C_1v80.lib"  # second-level loads of the decks of both corners
OTHERS_DECK = ROOT / "benches" / "balance_others.sp"
CROSS_CHECK = "jv_inv_1"


class BalanceError(Exception):
    pass


# ARCS
def labelled(entry):
    """(label, arc) for every arc of a cell: the switching pin, with the side state where a pin has several."""
    arcs = logic.arcs(entry)
    found = []
    for arc in arcs:
        name = arc.related.lower()
        if sum(other.related == arc.related for other in arcs) > 1:
            name += "_" + "".join(f"{pin.lower()}{level}" for pin, level in arc.side)
        found.append((name, arc))
    return found


def drawn(entries, cells=CELLS):
    return [name for name in cells if entries.get(name, {}).get("drawn")]


def order(name):
    return spice.schematic_ports(name, ROOT)


# CHAIN
def stage(instance, subckt, ports, entry, arc, net_in, net_out, supply):
    nets = {pin: supply if level else "0" for pin, level in arc.side} | {arc.related: net_in, arc.output: net_out}
    try:
        return spice.instance(instance, subckt, ports, nets, supply)
    except spice.SpiceError as error:
        raise BalanceError(str(error)) from None


def chain(prefix, subckt, ports, entry, arc, probes=False, load=None):
    """An FO4 chain for one arc: launch, shaping stage, driver, the cell under test and two load levels.

    Each first-level load drives four copies of itself, or, where load gives farads, one capacitor that
    stands for them. Returns the measured path's lines and the second-level loads' lines apart. The kit
    draws each device's mismatch in netlist order, so a deck lists every measured path first, and a later
    change to the loads re-draws no sample of a measured device. The cell under test (dut) has its own
    supply source, so its energy per cycle can be read."""
    vdd = "vdd"
    path = [f"* {prefix}: {arc.related} to {arc.output}" + (f" with {logic.condition(arc.side)}" if arc.side else ""),
            f"v{prefix}_launch {prefix}_launch 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + EDGE:.4g}n {{vdd}} "
            f"{FALL_AT}n {{vdd}} {FALL_AT + EDGE:.4g}n 0)",
            f"v{prefix}_dut {prefix}_vdut 0 {{vdd}}"]
    loads = [f"* {prefix}: second-level loads"]

    def add(lines, name, net_in, net_out, supply=vdd):
        lines.append(stage(f"{prefix}_{name}", subckt, ports, entry, arc, net_in, net_out, supply))

    # SHAPING STAGE AND DRIVER
    add(path, "shape", f"{prefix}_launch", f"{prefix}_n0")
    for copy in range(FANOUT - 1):
        add(path, f"shape_load{copy}", f"{prefix}_n0", f"{prefix}_n0_{copy}")
    add(path, "driver", f"{prefix}_n0", f"{prefix}_in")
    for copy in range(FANOUT - 1):
        add(path, f"side{copy}", f"{prefix}_in", f"{prefix}_side{copy}")

    # CELL UNDER TEST AND LOADS
    add(path, "dut", f"{prefix}_in", f"{prefix}_out", f"{prefix}_vdut")
    for first in range(FANOUT):
        add(path, f"load{first}", f"{prefix}_out", f"{prefix}_l{first}")
    for first in range(FANOUT):
        if load is not None:
            loads.append(f"c{prefix}_load{first}_fanout {prefix}_l{first} 0 {load:.6g}")
            continue
        for second in range(FANOUT):
            add(loads, f"load{first}_{second}", f"{prefix}_l{first}", f"{prefix}_l{first}_{second}")

    # INPUT CAPACITANCE PROBE
    if probes:
        path.append(f"v{prefix}_probe {prefix}_probe_in 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + EDGE:.4g}n {{vdd}})")
        add(path, "probe", f"{prefix}_probe_in", f"{prefix}_probe_out")
    return path, loads


def measures(prefix, arc, probes=False, stop=STOP):
    """tplh, tphl and the 20% to 80% times of the input and output of the cell under test; its input rises first.

    The supply charge of the cell under test is integrated up to 0.1 ns before stop."""
    half, low, high = "{vdd*0.5}", "{vdd*0.2}", "{vdd*0.8}"
    inp, out = f"v({prefix}_in)", f"v({prefix}_out)"
    rising_out_on = "rise" if arc.sense == "positive_unate" else "fall"
    falling_out_on = "fall" if arc.sense == "positive_unate" else "rise"
    lines = [
        f".meas tran {prefix}_tplh trig {inp} val={half} {rising_out_on}=1 targ {out} val={half} rise=1",
        f".meas tran {prefix}_tphl trig {inp} val={half} {falling_out_on}=1 targ {out} val={half} fall=1",
        f".meas tran {prefix}_slew_rise trig {inp} val={low} rise=1 targ {inp} val={high} rise=1",
        f".meas tran {prefix}_slew_fall trig {inp} val={high} fall=1 targ {inp} val={low} fall=1",
        f".meas tran {prefix}_out_rise trig {out} val={low} rise=1 targ {out} val={high} rise=1",
        f".meas tran {prefix}_out_fall trig {out} val={high} fall=1 targ {out} val={low} fall=1",
        f".meas tran {prefix}_charge integ i(v{prefix}_dut) from={RISE_AT - 0.1:.4g}n to={stop - 0.1:.4g}n",
    ]
    if probes:
        lines.append(f".meas tran {prefix}_probe_charge integ i(v{prefix}_probe) from={RISE_AT - 0.1:.4g}n to={FALL_AT - 0.1:.4g}n")
    return lines


def capacitances(path, cells):
    """{cell: {pin: farads}} of the input pins of cells in a Liberty file."""
    groups = {group.name: group for group in liberty.read(path).all("cell")}
    found = {}
    for cell in cells:
        if cell not in groups:
            raise BalanceError(f"{path}: no cell {cell}")
        inputs = [pin.name for pin in groups[cell].all("pin") if pin.get("direction") == "input"]
        found[cell] = {pin: liberty.pin_capacitance(groups, cell, pin) * 1e-12 for pin in inputs}
    return found


def body(cells, entries, names=None, ports=None, probes=False, prefix="", loads=None, stop=STOP):
    """Element and measure lines of every arc of every cell, every measured path ahead of every second-level load.

    names maps a cell to the subcircuit used and ports to its port order. loads, from capacitances(), makes
    each group of second-level copies a capacitor of FANOUT inputs of the pin that they are driven on."""
    names, ports = names or {}, ports or {}
    paths, seconds, meas = [], [], []
    for cell in cells:
        entry, order_of_ports = entries[cell], ports.get(cell) or order(cell)
        for name, arc in labelled(entry):
            tag = f"{prefix}{cell.removeprefix('jv_')}_{name}"
            load = None
            if loads is not None:
                if arc.related not in loads.get(cell, {}):
                    raise BalanceError(f"{cell}: no capacitance of pin {arc.related} for the second-level loads")
                load = FANOUT * loads[cell][arc.related]
            path, second = chain(tag, names.get(cell, cell), order_of_ports, entry, arc, probes, load)
            paths += path
            seconds += second
            meas += measures(tag, arc, probes, stop)
    return paths + seconds, meas


def deck(entries=None, cells=CELLS, load_liberty=LOAD_LIBERTY):
    entries = entries or library()
    central = cells == CELLS
    cells = drawn(entries, cells)
    lines, meas = body(cells, entries, loads=capacitances(load_liberty, cells))
    return "\n".join([
        f"* FO4 rise and fall delay balance of {'the central' if central else 'the other'} logic cells",
        f"* Generated by python3 -m benches.balance deck{'' if central else ' --others'} from cells/library.toml and "
        "the committed tt Liberty; do not edit.",
        ".option klu", "vsupply vdd 0 {vdd}", *lines, f".tran {STEP}p {STOP:.4g}n", *meas, ".end", ""])


# FIGURES
def read(text):
    """{name: seconds or coulombs} of the deck's measures."""
    try:
        return spice.values(text)
    except spice.SpiceError as error:
        raise BalanceError(str(error)) from None


def skew(tplh, tphl):
    """|tplh - tphl| over their mean, %."""
    if tplh <= 0 or tphl <= 0:
        raise BalanceError(f"delays {tplh:.4g} and {tphl:.4g} are not both positive")
    return 100 * abs(tplh - tphl) / ((tplh + tphl) / 2)


def figures(found, cells, entries):
    """Each arc's delays and skew, and each cell's worst arc: {cell: (worst label, worst skew, [(label, tplh ps, tphl ps, skew)])}."""
    result = {}
    for cell in cells:
        rows = []
        for name, _ in labelled(entries[cell]):
            prefix = f"{cell.removeprefix('jv_')}_{name}"
            tplh, tphl = spice.need(found, f"{prefix}_tplh") * 1e12, spice.need(found, f"{prefix}_tphl") * 1e12
            rows.append((name, tplh, tphl, skew(tplh, tphl)))
        if not rows:
            raise BalanceError(f"{cell} has no arc")
        worst = max(rows, key=lambda row: row[3])
        result[cell] = (worst[0], worst[3], rows)
    return result


# LIBERTY CROSS-CHECK
def liberty_lookup(path, cell, slew_rise, slew_fall):
    """Liberty figures of the cell's default arc at the chain's input edges and four of its own inputs, ns.

    Returns {figure: value} for tplh, tphl, out_rise and out_fall, as the deck measures them."""
    groups = {group.name: group for group in liberty.read(path).all("cell")}
    if cell not in groups:
        raise BalanceError(f"{path}: no cell {cell}")
    pins = {pin.name: pin for pin in groups[cell].all("pin")}
    entry = library()[cell]
    related, output = entry["inputs"][0], entry["outputs"][0]
    timing = [timing for timing in pins[output].all("timing") if timing.get("related_pin") == related and not timing.get("when")]
    if len(timing) != 1:
        raise BalanceError(f"{path}: {cell} has {len(timing)} default arcs from {related}")
    tables = {table.kind: liberty.values_of(table) for table in timing[0].groups}
    load = FANOUT * float(pins[related].get("capacitance"))
    inverting = timing[0].get("timing_sense") == "negative_unate"
    rise_input, fall_input = (slew_fall, slew_rise) if inverting else (slew_rise, slew_fall)
    return {"tplh": liberty.lookup(*tables["cell_rise"], rise_input, load),
            "tphl": liberty.lookup(*tables["cell_fall"], fall_input, load),
            "out_rise": liberty.lookup(*tables["rise_transition"], rise_input, load),
            "out_fall": liberty.lookup(*tables["fall_transition"], fall_input, load)}


def report(text, entries, liberty_path=None, cells=CELLS):
    """Lines of figures for signoff: every arc, each cell's worst, and the Liberty cross-check."""
    found = read(text)
    cells = drawn(entries, cells)
    lines = []
    for cell, (worst, value, rows) in figures(found, cells, entries).items():
        for name, tplh, tphl, arc_skew in rows:
            lines += [f"{cell}_{name}_tplh_ps = {tplh:.3f}", f"{cell}_{name}_tphl_ps = {tphl:.3f}",
                      f"{cell}_{name}_skew_pct = {arc_skew:.3f}"]
        lines.append(f"{cell}_skew_pct = {value:.3f}")
        lines.append(f"worst arc of {cell}: {worst}" + (f", a miss of the {LIMIT:g}% bound" if value > LIMIT else ""))
    if liberty_path is not None and CROSS_CHECK in cells:
        prefix = f"{CROSS_CHECK.removeprefix('jv_')}_a"
        rise_input, fall_input = (spice.need(found, f"{prefix}_slew_{edge}") * 1e9 for edge in ("rise", "fall"))
        errors = []
        for figure, table in liberty_lookup(liberty_path, CROSS_CHECK, rise_input, fall_input).items():
            measured = spice.need(found, f"{prefix}_{figure}") * 1e9
            lines.append(f"{CROSS_CHECK}_liberty_{figure}_ps = {table * 1e3:.3f}")
            errors.append(100 * abs(measured - table) / table)
            lines.append(f"{CROSS_CHECK}_liberty_{figure}_error_pct = {errors[-1]:.3f}")
        lines.append(f"{CROSS_CHECK}_liberty_error_pct = {max(errors):.3f}")
    return lines


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.balance")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck", help="write the bench deck")
    write.add_argument("out", nargs="?")
    post = commands.add_parser("post", help="figures from the run's log in $SIGNOFF_DIR")
    post.add_argument("--log", help="default: $SIGNOFF_DIR/run.log")
    for command in (write, post):
        command.add_argument("--others", action="store_true", help="the second deck, of the logic cells that are not central")
    options = parser.parse_args(argv)
    cells, path = (OTHERS, OTHERS_DECK) if options.others else (CELLS, DECK)
    try:
        if options.command == "deck":
            Path(options.out or path).write_text(deck(cells=cells))
            return 0
        text = spice.run_log(options.log)
        print("\n".join(report(text, library(), rules.corner_liberty(), cells)))
    except (BalanceError, RuleError, liberty.LibertyError, spice.SpiceError) as error:
        print(f"benches.balance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
