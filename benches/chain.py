import sys

from javot import ROOT, bench, liberty, logic, rules, spice
from javot.bench import Stage
from javot.rules import library

STAGES = 31                         # measured, between the shaping stage and the terminating one
LAUNCH_AT = 0.2                     # ns, start of the launch pulse's first edge
EDGE = 0.1                          # ns, 0 to 100% ramp of each launch edge
WIDTH = 1.5                         # ns, launch pulse at 50%
STOP = 8.2                          # ns, 0.4 ns past the last crossing at ss
STEP = 5                            # ps
TIE = "jv_tie_1"
DECK = ROOT / "benches" / "chain.sp"


class ChainError(Exception):
    pass


# CHAINS
# jv_maj3_1 is chained through A with B high and C low, the state of the ring bench, so both benches check
# one when arc. Of A's two states it is the one whose edges depend least on how long A has been still.
CHAINS = {
    "inv": Stage("jv_inv_1"),
    "nand2": Stage("jv_nand2_1", (("B", 1),)),
    "maj3": Stage("jv_maj3_1", (("B", 1), ("C", 0))),
}
POLARITIES = {"high": 1, "low": -1}  # launch pulse: high on a low line, or low on a high line


def inverting(stage, entries):
    """Whether the stage's output moves against its chained input in its side state."""
    entry = entries[stage.cell]
    related = entry["inputs"][0]
    found = [arc for arc in logic.arcs(entry) if arc.related == related and dict(arc.side) == dict(stage.side)]
    if len(found) != 1:
        raise ChainError(f"{stage.cell}: no arc from {related} with {logic.condition(stage.side) or 'no side input'}")
    return found[0].sense == "negative_unate"


def polarities(stage, entries, launch, count=STAGES):
    """+1 or -1, the pulse polarity at the shaping stage's output (node 0) and at each measured stage's output."""
    sign = -1 if inverting(stage, entries) else 1
    return [launch * sign ** (number + 1) for number in range(count + 1)]


# DECK
def order(name):
    return spice.schematic_ports(name, ROOT)


def tie_pins(entries):
    """{level: pin} of the tie cell's outputs, from their functions in the cell list."""
    entry = entries.get(TIE)
    if entry is None:
        raise ChainError(f"the cell list has no {TIE}")
    found = {}
    for pin in entry["outputs"]:
        try:
            found[logic.evaluate(entry.get("function", {}).get(pin, ""), {})] = pin
        except logic.FunctionError as error:
            raise ChainError(f"{TIE} pin {pin}: {error}") from None
    if sorted(found) != [0, 1]:
        raise ChainError(f"{TIE} has no output held at each level")
    return found


def instance(name, cell, ports, nets):
    try:
        return spice.instance(name, cell, ports, nets)
    except spice.SpiceError as error:
        raise ChainError(str(error)) from None


def launch(prefix, level):
    """The launch source: a WIDTH pulse away from the line's resting level, both edges EDGE long."""
    rest, away = ("0", "{vdd}") if level > 0 else ("{vdd}", "0")
    first, second = LAUNCH_AT, LAUNCH_AT + WIDTH
    points = [("0", rest), (f"{first:.4g}n", rest), (f"{first + EDGE:.4g}n", away), (f"{second:.4g}n", away),
              (f"{second + EDGE:.4g}n", rest)]
    return f"v{prefix}_launch {prefix}_launch 0 pwl(" + " ".join(f"{time} {volts}" for time, volts in points) + ")"


def chain_lines(name, level, ports, entries, count=STAGES):
    """Launch, tie, shaping stage, the measured stages and the terminating stage of one chain.

    Node 0 is the shaping stage's output, node k the output of measured stage k. One tie cell holds the side
    inputs of the whole chain. Its nets carry 33 gates, which keep them steady against the edges that each
    stage couples into its side inputs. In a trial with a stand-in tie, a tie for each stage let jv_maj3_1's
    side inputs follow those edges and moved its figure by 2.5 ps."""
    stage = CHAINS[name]
    entry = entries[stage.cell]
    prefix = f"{name}_{level}"
    lines = [f"* {name} chain, launch pulse {level}", launch(prefix, POLARITIES[level])]
    sides = {}
    if stage.side:
        tie = tie_pins(entries)
        lines.append(instance(f"{prefix}_tie", TIE, ports[TIE], {pin: f"{prefix}_{pin.lower()}" for pin in tie.values()}))
        sides = {pin: f"{prefix}_{tie[level_of_side].lower()}" for pin, level_of_side in stage.side}
    related, output = entry["inputs"][0], entry["outputs"][0]
    nets = [f"{prefix}_launch"] + [f"{prefix}_{number}" for number in range(count + 2)]
    for number, (net_in, net_out) in enumerate(zip(nets, nets[1:])):
        label = "shape" if number == 0 else "end" if number == count + 1 else str(number)
        lines.append(instance(f"{prefix}_{label}", stage.cell, ports[stage.cell], sides | {related: net_in, output: net_out}))
    return lines


def measures(name, level, count=STAGES):
    lines = []
    for number in range(count + 1):
        for edge in ("rise", "fall"):
            lines.append(f".meas tran {name}_{level}_{edge}{number} when v({name}_{level}_{number})={{vdd*0.5}} {edge}=1")
    return lines


def deck(entries=None):
    entries = entries or library()
    cells = {stage.cell for stage in CHAINS.values()} | {TIE}
    ports = {cell: order(cell) for cell in sorted(cells)}
    for stage in CHAINS.values():
        inverting(stage, entries)
    lines = [f"* {STAGES}-stage pulse-shrink chains of jv_inv_1, jv_nand2_1 and jv_maj3_1, side inputs tied by {TIE}",
             "* Generated by python3 -m benches.chain deck from cells/library.toml; do not edit.",
             ".option klu", "vsupply vdd 0 {vdd}"]
    meas = []
    for name in CHAINS:
        for level in POLARITIES:
            lines += chain_lines(name, level, ports, entries)
            meas += measures(name, level)
    return "\n".join(lines + [f".tran {STEP}p {STOP:g}n", *meas, ".end", ""])


# MEASURED CHANGE
def widths(found, name, level, expected):
    """ps of the pulse at node 0 and at each measured stage's output, each checked against its expected polarity."""
    result = []
    for number, polarity in enumerate(expected):
        rise = spice.need(found, f"{name}_{level}_rise{number}") * 1e12
        fall = spice.need(found, f"{name}_{level}_fall{number}") * 1e12
        if (fall > rise) != (polarity > 0):
            kind = "high" if polarity > 0 else "low"
            raise ChainError(f"{name} chain, launch {level}: node {number} should carry a {kind} pulse, "
                             f"but it rises at {rise:.1f} ps and falls at {fall:.1f} ps")
        result.append(abs(fall - rise))
    return result


def signed_changes(widths_ps, expected):
    """Each measured stage's width change as tplh - tphl: a high output pulse grows by tphl - tplh, a low one by tplh - tphl."""
    return [(later - earlier) * (-1 if polarity > 0 else 1)
            for earlier, later, polarity in zip(widths_ps, widths_ps[1:], expected[1:])]


def measured(found, name, level, entries):
    """(mean signed change per stage ps, output pulse width ps) of one chain and launch polarity."""
    expected = polarities(CHAINS[name], entries, POLARITIES[level])
    pulse = widths(found, name, level, expected)
    changes = signed_changes(pulse, expected)
    return sum(changes) / len(changes), pulse[-1]


# LIBERTY
def liberty_difference(stage, cells, entries, launch_slew=0.6 * EDGE):
    """ps, the mean Liberty tplh - tphl of the measured stages, and each stage's (tplh, tphl, rising and falling
    output's input slew) in ns.

    Each launch edge travels the chain from the shaping stage on, every stage at its own input transition and
    the next stage's rise or fall capacitance, by the arc of the tied side state."""
    entry = entries[stage.cell]
    related, output = entry["inputs"][0], entry["outputs"][0]
    if stage.cell not in cells:
        raise ChainError(f"the Liberty has no cell {stage.cell}")
    timing = liberty.arc(cells[stage.cell], output, related, stage.side)
    flips = timing.get("timing_sense") == "negative_unate"
    if flips != inverting(stage, entries):
        raise ChainError(f"{stage.cell}: the Liberty arc's sense {timing.get('timing_sense')} is not the cell list's")
    tables = {table.kind: liberty.values_of(table) for table in timing.groups}
    load = {edge: liberty.pin_capacitance(cells, stage.cell, related, f"{edge}_capacitance") for edge in ("rise", "fall")}
    delays = [{} for _ in range(STAGES + 1)]
    for first in ("rise", "fall"):
        edge, slew = first, launch_slew
        for number in range(STAGES + 1):
            out = ("fall" if edge == "rise" else "rise") if flips else edge
            delays[number][out] = (liberty.lookup(*tables[f"cell_{out}"], slew, load[out]), slew)
            slew = liberty.lookup(*tables[f"{out}_transition"], slew, load[out])
            edge = out
    rows = [(found["rise"][0], found["fall"][0], found["rise"][1], found["fall"][1]) for found in delays[1:]]
    return 1e3 * sum(tplh - tphl for tplh, tphl, _, _ in rows) / len(rows), rows


# REPORT
def report(text, path, entries=None):
    entries = entries or library()
    found = spice.values(text)
    cells = {cell.name: cell for cell in liberty.read(path).all("cell")}
    lines = []
    for name, stage in CHAINS.items():
        reference, _ = liberty_difference(stage, cells, entries)
        errors = []
        for level in POLARITIES:
            change, output = measured(found, name, level, entries)
            errors.append(abs(change - reference))
            lines += [f"{name}_{level}_change_ps = {change:.3f}", f"{name}_{level}_output_width_ps = {output:.1f}"]
        lines += [f"{name}_liberty_ps = {reference:.3f}", f"{name}_shrink_error_ps = {max(errors):.3f}"]
    return lines


# COMMAND LINE
def main(argv=None):
    return bench.command("benches.chain", argv, DECK, deck, lambda text: report(text, rules.corner_liberty()), (ChainError,))


if __name__ == "__main__":
    sys.exit(main())
