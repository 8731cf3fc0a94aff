import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import ROOT, liberty, logic, storage
from .spice import GROUND_PORTS, POWER_PORTS, SpiceError, ports, values
from .rules import CORNERS, RuleError, corners, library, library_name, load

SLEWS = (0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5)  # ns, 20% to 80%
LOAD_POINTS = 7
LOAD_FLOOR = 0.5                    # of one jv_inv_1 input, the lightest load; under every drawn cell's input
MAX_TRANSITION = 1.5                # ns
PROBE_LOADS = (0.1, 0.2)            # pF
FIRST_EDGE = 0.5                    # ns, start of the first input ramp
HALF_PERIOD = 12.0                  # ns from one input edge to the next
END = FIRST_EDGE + 2 * HALF_PERIOD  # ns
SETTLED = 0.2                       # ns before a window ends, where the standing current is read
SLEW_MATCH = 0.01                   # share by which a table copy's measured input slew may miss its own
LOAD_MATCH = 1e-4                   # and its simulated load the index
CAPACITANCE_POINT = (2, 0)          # slew and load index of the copy whose input charge gives the pin capacitance
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-13"
LATCH_SLEWS = (0.01, 1.5)           # ns, constraint index of the enable and data edges
HALVINGS = 9                        # of each constraint's bracket
BOUND = 1.5                         # ns, setup and hold brackets run from -BOUND to BOUND
PULSE_BOUND = 2.5                   # ns, the pulse bracket runs from 0 to PULSE_BOUND
LATCH_ORIGIN = 4.0                  # ns, first measured enable edge, after the copy is set up
LATCH_SPAN = 20.0                   # ns, supply integral after each measured edge of a latch
LATCH_PERIOD = 2 * LATCH_SPAN + 0.5  # ns between an enable copy's measured edges, its fall window between
SETTLE_SPAN = 1.0                   # ns before the standing current's read, where it is read again
SETTLE_ENERGY = 1e-4                # pJ, most that the standing current's change over SETTLE_SPAN may move an energy by
STEP = 0.05                         # ns, ramp of the edges that only set a copy up
LATCH_STEP = 0.02                   # ns, longest time step of a latch's table transients, for the energy of a slow edge
CONSTRAINT_STEP = 0.05              # ns, longest time step of the constraint transients
RAMP_STEP = 0.02                    # ns between the points of a switching input's edge
ALTER_POINTS = 480                  # ngspice refuses an alter line of about 500 points
LOGIC_STEP = 0.1                    # ns, longest time step of the logic tables, for the quiet part of each window
CONSTRAINT_EDGE = 3.0               # ns, the enable edge that a constraint copy is timed against
CONSTRAINT_END = 8.0                # ns
CONSTRAINT_COPIES = 2               # per constraint circuit
METER = 1e-12                       # F, of each charge meter
EXTRACTED = ROOT / "build" / "extracted"


class CharacterizeError(SpiceError):
    pass


# COPIES
@dataclasses.dataclass
class Copy:
    """One instance of a cell in the deck, with its own supply, input source and load."""

    index: int
    cell: str
    arc: logic.Arc = None
    slew: int = None                # index into SLEWS
    load: int = None                # index into the load axis
    state: tuple = None             # a leakage copy's input levels
    probe: float = None             # a probe copy's load, pF
    origin: float = FIRST_EDGE      # ns, start of the first measured input ramp
    span: float = HALF_PERIOD       # ns, length of each window's supply integral
    period: float = HALF_PERIOD     # ns from the first measured input edge to the second
    fall_at: float = None           # ns, start of the input fall whose charge gives the fall capacitance
    kind: str = None                # a constraint copy's setup, hold or pulse
    edge: int = None                # the level that a constraint copy's data edge moves to
    related: int = None             # index into LATCH_SLEWS of the enable edge
    node: int = None                # index of the instance whose nets the copy measures, when it shares one

    @property
    def tag(self):
        return f"k{self.index}"

    @property
    def net(self):
        return self.index if self.node is None else self.node


def ramp(slew):
    """Full 0 to 100% time of a straight ramp whose 20% to 80% time is slew."""
    return slew / 0.6


def instance(copy, entry, order, levels, switching=None, loads=None, vdd=1.8):
    """SPICE lines for one copy: supply, inputs, the cell and its loads."""
    lines, nets = [], []
    supply = f"s{copy.index}"
    lines.append(f"vs{copy.index} {supply} 0 {vdd}")
    for port in order:
        if port in POWER_PORTS:
            nets.append(supply)
        elif port in GROUND_PORTS:
            nets.append("0")
        elif port == switching:
            nets.append(f"i{copy.index}")
        elif port in entry["inputs"] and isinstance(levels[port], str):
            nets.append(levels[port])
        elif port in entry["inputs"]:
            nets.append(supply if levels[port] else "0")
        elif port in entry["outputs"]:
            nets.append(f"o{copy.index}_{port.lower()}")
        else:
            raise CharacterizeError(f"{copy.cell}: port {port} is no pin, supply or body")
    lines.append(f"x{copy.index} {' '.join(nets)} {copy.cell}")
    for output in entry["outputs"]:
        lines.append(f"c{copy.index}_{output.lower()} o{copy.index}_{output.lower()} 0 {(loads or {}).get(output, '{cmin}')}")
    return lines


def pwl(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{time} {volts}" for time, volts in points) + ")"


def waveform(points):
    """(time, volts) pairs in ns and V as SPICE words."""
    return [(f"{time:.6g}n", f"{volts:.6g}") for time, volts in points]


def alter(name, points):
    """Control line that gives source name a new waveform, in place and without a reset."""
    if len(points) > ALTER_POINTS:
        raise CharacterizeError(f"{name}: {len(points)} waveform points, more than the {ALTER_POINTS} that one alter line takes")
    return f"alter @{name}[pwl] = [ " + " ".join(f"{time} {volts}" for time, volts in waveform(points)) + " ]"


def ramped(points):
    """The same waveform with a point every RAMP_STEP along each edge.

    Each point is a breakpoint that the time step must meet, so a slow edge is resolved as finely as a fast one
    while the quiet part of a window keeps the long step. Without them the short-circuit charge of a 1.5 ns
    edge is off by more than an internal energy near zero."""
    found = [points[0]]
    for (start, low), (stop, high) in zip(points, points[1:]):
        if low != high and stop - start > RAMP_STEP:
            count = math.ceil((stop - start) / RAMP_STEP)
            found += [(start + (stop - start) * step / count, low + (high - low) * step / count) for step in range(1, count)]
        found.append((stop, high))
    return found


def rising(copy, slew, vdd):
    """The switching input: rises at the copy's origin, falls one period later."""
    rise, first, second = ramp(slew), copy.origin, copy.origin + copy.period
    return ramped([(0, 0), (first, 0), (first + rise, vdd), (second, vdd), (second + rise, 0)])


def source(copy, slew, vdd):
    return pwl(f"vi{copy.net}", f"i{copy.net}", waveform(rising(copy, slew, vdd)))


def edges(arc):
    """Output edges in the two windows: 'rise' or 'fall'."""
    return ("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall")


def meters(copy, supply=True, charges=False):
    """Circuit lines that integrate the copy's supply charge, and its input charge, on capacitors of METER.

    Integrating the supply current in a meas line missed a tenth of an internal energy where the time steps
    are long, because the gear method's currents joined by straight lines do not sum to the charge that moved.
    A capacitor integrates with the circuit's own method, so its charge follows the circuit's at any step."""
    k, lines, nodes = copy.index, [], []
    if supply:
        lines += [f"fm{k} 0 m{k} vs{k} -1", f"cm{k} m{k} 0 {METER:g}"]
        nodes.append(f"v(m{k})=0")
    if charges:
        lines += [f"fn{k} 0 n{k} vi{k} -1", f"cn{k} n{k} 0 {METER:g}"]
        nodes.append(f"v(n{k})=0")
    return lines + [".ic " + " ".join(nodes)]


def measures(copy, arc, vdd, energy=True, charges=False):
    """meas lines for both output edges of a copy, and the 20% to 80% time of its first input edge.

    Energy and charge are read from the copy's meters at each window's ends."""
    out, driven = f"v(o{copy.net}_{arc.output.lower()})", f"v(i{copy.net})"
    lines = [f"meas tran {copy.tag}_i1 trig {driven} val={0.2 * vdd:.6g} rise=1 targ {driven} val={0.8 * vdd:.6g} rise=1"]
    for window, edge in enumerate(edges(arc), 1):
        start = copy.origin + (window - 1) * copy.period
        stop = start + copy.span
        low, high = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        lines += [
            f"meas tran {copy.tag}_t{window} when {out}={0.5 * vdd:.6g} {edge}=1",
            f"meas tran {copy.tag}_s{window} trig {out} val={low:.6g} {edge}=1 targ {out} val={high:.6g} {edge}=1",
        ]
        if energy:
            lines += [
                f"meas tran {copy.tag}_a{window} find v(m{copy.net}) at={start:.6g}n",
                f"meas tran {copy.tag}_b{window} find v(m{copy.net}) at={stop:.6g}n",
                f"meas tran {copy.tag}_l{window} find i(vs{copy.net}) at={stop - SETTLED:.6g}n",
                f"meas tran {copy.tag}_e{window} find i(vs{copy.net}) at={stop - SETTLED - SETTLE_SPAN:.6g}n",
            ]
        if charges:
            if window == 2 and copy.fall_at is not None:
                start, stop = copy.fall_at, copy.fall_at + copy.span
            lines += [f"meas tran {copy.tag}_u{window} find v(n{copy.net}) at={start:.6g}n",
                      f"meas tran {copy.tag}_v{window} find v(n{copy.net}) at={stop:.6g}n"]
    return lines


def input_charge(found, copy, window):
    """C drawn from a copy's input source in a window, from its meter."""
    return (need(found, f"{copy.tag}_v{window}") - need(found, f"{copy.tag}_u{window}")) * METER


# DECK
def smallest(name, candidates):
    """ngspice control lines that set vector name to the least of the candidate expressions."""
    if not candidates:
        raise CharacterizeError(f"{name}: no candidate to take the least of")
    lines = [f"let {name} = {candidates[0]}"]
    for candidate in candidates[1:]:
        lines += [f"let candidate = {candidate}", f"if candidate < {name}", f"let {name} = candidate", "end"]
    return lines


def models(corner):
    """The corner's section of the kit's model library, as its parameter and include lines.

    ngspice reads a .lib section several times more slowly than the same lines written out, and each later
    source in a session more slowly again, so the section is written out."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterizeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    try:
        text = path.read_text()
    except OSError:
        raise CharacterizeError(f"{path}: no such file") from None
    process = re.escape(corner["process"])
    section = re.search(rf"^\.lib\s+{process}\s*$(.*?)^\.endl\s+{process}\s*$", text, re.M | re.S | re.I)
    if not section:
        raise CharacterizeError(f"{path}: no section {corner['process']}")
    lines = []
    for line in section[1].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if match := re.fullmatch(r"\.include\s+[\"']?([^\"'\s]+)[\"']?", line, re.I):
            included = path.parent / match[1]
            if not included.is_file():
                raise CharacterizeError(f"{path}: section {corner['process']} includes {included}, which is missing")
            lines.append(f'.include "{included}"')
        elif re.match(r"\.param\s", line, re.I):
            lines.append(line)
        else:
            raise CharacterizeError(f"{path}: section {corner['process']} holds a line that is no parameter or include: {line}")
    if not any(line.startswith(".include") for line in lines):
        raise CharacterizeError(f"{path}: section {corner['process']} includes no model file")
    return lines


def header(corner, cells, title):
    lines = [f"* {title}", *models(corner), f".temp {corner['temp']}", f".param vdd={corner['vdd']}", OPTIONS]
    lines += [f'.include "{EXTRACTED / (name + ".spice")}"' for name in cells]
    return lines


def plan(cells, entries):
    """Probe, table and leakage copies of every cell."""
    probes, tables, leaks, counter = [], [], [], 0
    for name in cells:
        entry = entries[name]
        latch = entry["kind"] == "sequential"
        for arc in latch_arcs(entry) if latch else logic.arcs(entry):
            enable = arc.sense == "non_unate"
            timing = {"span": LATCH_SPAN, "period": LATCH_SPAN} if latch else {}
            if enable:
                timing |= {"origin": LATCH_ORIGIN, "period": LATCH_PERIOD, "fall_at": LATCH_ORIGIN + LATCH_SPAN}
            # The enable arc drives the same output stage as the data arc, so only the data arc is probed.
            for load in () if enable else PROBE_LOADS:
                probes.append(Copy(counter, name, arc=arc, slew=len(SLEWS) - 1, probe=load))
                counter += 1
            for slew in range(len(SLEWS)):
                for point in range(LOAD_POINTS):
                    tables.append(Copy(counter, name, arc=arc, slew=slew, load=point, **timing))
                    counter += 1
        for state in latch_states(entry) if latch else logic.states(entry):
            leaks.append(Copy(counter, name, state=state))
            counter += 1
    return probes, tables, leaks


def load_expression(cell, point):
    floor = f"{LOAD_FLOOR:g}*cmin"
    return f"{{{floor}*pow(cmax_{cell}/({floor}),{point}/{LOAD_POINTS - 1})}}"


def shared(tables):
    """The table copies by arc, in order. Each arc has one instance for each load, which every slew reuses
    through its node; the instances are the copies of the first slew."""
    groups = {}
    for copy in tables:
        groups.setdefault((copy.cell, copy.arc), []).append(copy)
    for copies in groups.values():
        first = {copy.load: copy for copy in copies if copy.slew == 0}
        if sorted(first) != list(range(LOAD_POINTS)) or len(copies) != len(SLEWS) * LOAD_POINTS:
            raise CharacterizeError(f"{copies[0].cell}: the table copies of an arc are not one per slew and load")
        for copy in copies:
            copy.node = first[copy.load].index
    return list(groups.values())


def inputs(copy, vdd):
    """The switching source of a table copy at its own slew, as a control line that alters the shared instance."""
    if copy.arc.sense == "non_unate":
        return alter(f"vi{copy.net}", enable_points(copy, SLEWS[copy.slew], vdd))
    return alter(f"vi{copy.net}", rising(copy, SLEWS[copy.slew], vdd))


def table_circuit(corner, copies, entries, orders, vdd, file):
    """(circuit lines, control lines) of one arc: an instance for each load, and one transient for each slew."""
    name = copies[0].cell
    entry = entries[name]
    latched = entry["kind"] == "sequential"
    instances = [copy for copy in copies if copy.net == copy.index]
    lines = header(corner, [name], f"javot {name} {copies[0].arc.related} tables at {corner['name']}")
    lines.append(f".param cmin=2f cmax_{name}=100f")
    saved = []
    for copy in instances:
        loads = {copy.arc.output: load_expression(name, copy.load)}
        if copy.arc.sense == "non_unate":
            lines += instance(copy, entry, orders[name], {entry["latch"]["data_in"]: f"d{copy.index}"}, copy.arc.related, loads, vdd)
            lines += enable_sources(copy, SLEWS[copy.slew], vdd)
        else:
            lines += instance(copy, entry, orders[name], dict(copy.arc.side), copy.arc.related, loads, vdd)
            lines.append(source(copy, SLEWS[copy.slew], vdd))
        lines += meters(copy, charges=copy.load == CAPACITANCE_POINT[1])
        saved += [f"v(i{copy.index})", f"v(o{copy.index}_{copy.arc.output.lower()})", f"i(vs{copy.index})", f"v(m{copy.index})"]
        if copy.load == CAPACITANCE_POINT[1]:
            saved.append(f"v(n{copy.index})")
    lines.append(".end")

    control = [f"source {file}", "alterparam cmin = $value_cmin", f"alterparam cmax_{name} = $value_{name}", "reset"]
    # Each copy prints the load of the instance it is measured on, so that a failed alterparam or a copy
    # read from the wrong instance stops the run.
    for copy in copies:
        control += [f"let load_{copy.tag} = @c{copy.net}_{copy.arc.output.lower()}[capacitance]", f"print load_{copy.tag}"]
    control.append("save " + " ".join(saved))
    if latched:
        stop = max(copy.origin + copy.period + copy.span for copy in copies) + SETTLED
        analysis = f"tran 10p {stop:.6g}n 0 {LATCH_STEP:.6g}n"
    else:
        analysis = f"tran 10p {END:.6g}n 0 {LOGIC_STEP:.6g}n"
    for slew in range(len(SLEWS)):
        running = [copy for copy in copies if copy.slew == slew]
        control += [inputs(copy, vdd) for copy in running] + [analysis]
        for copy in running:
            control += measures(copy, copy.arc, vdd, charges=(copy.slew, copy.load) == CAPACITANCE_POINT)
        control.append("destroy all")
    return lines, control + ["remcirc"]


def constraint_circuit(corner, copies, entries, orders, vdd, file):
    """(circuit lines, control lines) of a few constraint copies and their bisection."""
    lines = header(corner, sorted({copy.cell for copy in copies}), f"javot latch constraints at {corner['name']}")
    lines.append(".param cmin=2f " + " ".join(f"t{copy.index}={bounds(copy)[0]:.6g}" for copy in copies))
    for copy in copies:
        lines += constraint_copy(copy, entries[copy.cell], orders[copy.cell], vdd)
    lines.append(".end")
    control = [f"source {file}", "alterparam cmin = $value_cmin", "reset", *bisection(copies, vdd), "destroy all", "remcirc"]
    return lines, control


def decks(corner, cells, entries, folder):
    """Write the circuits and session.sp into folder; return the probe, table, leakage and constraint copies."""
    vdd = corner["vdd"]
    probes, tables, leaks = plan(cells, entries)
    orders = {name: ports(EXTRACTED / f"{name}.spice", name) for name in cells}
    if "jv_inv_1" not in entries or not entries["jv_inv_1"].get("drawn"):
        raise CharacterizeError("the load axis starts at one jv_inv_1 input, and jv_inv_1 is not drawn")
    inverter = entries["jv_inv_1"]
    if "jv_inv_1" not in orders:
        orders["jv_inv_1"] = ports(EXTRACTED / "jv_inv_1.spice", "jv_inv_1")

    # PROBE CIRCUITS
    # The lightest load comes from one jv_inv_1 input in a circuit of its own, and each cell's heaviest load
    # from a circuit of that cell's probe copies, so that adding a cell moves no other cell's tables.
    circuits = {}
    reference = Copy(len(probes) + len(tables) + len(leaks), "jv_inv_1", arc=logic.arcs(inverter)[0], slew=CAPACITANCE_POINT[0])
    lines = header(corner, ["jv_inv_1"], f"javot input probe at {corner['name']}")
    lines += instance(reference, inverter, orders["jv_inv_1"], dict(reference.arc.side), reference.arc.related,
                      {reference.arc.output: "2f"}, vdd)
    lines += [source(reference, SLEWS[reference.slew], vdd), *meters(reference, supply=False, charges=True), ".end"]
    control = ["source probe.cir", f"tran 10p {END:.6g}n", *measures(reference, reference.arc, vdd, energy=False, charges=True),
               f"let cmin = abs({reference.tag}_v1 - {reference.tag}_u1) * {METER:g} / {vdd}", 'echo "probe_cmin = $&cmin"',
               'set value_cmin = "$&cmin"', "destroy all", "remcirc"]
    circuits["probe.cir"] = (lines, control)
    for name in cells:
        own = [copy for copy in probes if copy.cell == name]
        if not own:
            continue
        lines = header(corner, [name], f"javot {name} probe at {corner['name']}")
        for copy in own:
            load = {copy.arc.output: f"{copy.probe}p"}
            lines += instance(copy, entries[name], orders[name], dict(copy.arc.side), copy.arc.related, load, vdd)
            lines.append(source(copy, SLEWS[copy.slew], vdd))
        control = [f"source probe_{name}.cir", f"tran 10p {END:.6g}n"]
        estimates = []
        for light, heavy in (own[at:at + 2] for at in range(0, len(own), 2)):
            control += measures(light, light.arc, vdd, energy=False) + measures(heavy, heavy.arc, vdd, energy=False)
            for window in (1, 2):
                slope = f"({heavy.tag}_s{window} - {light.tag}_s{window})"
                estimates.append(f"{heavy.probe}e-12 + ({MAX_TRANSITION}e-9 - {heavy.tag}_s{window}) * {heavy.probe - light.probe:.6g}e-12 / {slope}")
        control += smallest(f"cmax_{name}", estimates)
        control += [f'echo "probe_cmax_{name} = $&cmax_{name}"', f'set value_{name} = "$&cmax_{name}"', "destroy all", "remcirc"]
        circuits[f"probe_{name}.cir"] = (lines + [".end"], control)

    # TABLE CIRCUITS
    # Each arc is a circuit of its own, with one instance for each load, and each slew is a transient that
    # alters the instances' inputs. A transient's cost grows faster than its copies, because each copy's edges
    # add time points that every other copy is solved at, so small circuits run the tables several times faster.
    for number, copies in enumerate(shared(tables), 1):
        file = f"table{number}.cir"
        circuits[file] = table_circuit(corner, copies, entries, orders, vdd, file)

    # LEAKAGE CIRCUIT
    if leaks:
        circuits["leakage.cir"] = leakage_circuit(corner, sorted({copy.cell for copy in leaks}), entries, orders, leaks, vdd)

    # CONSTRAINT CIRCUITS
    limits = constraint_plan(cells, entries, len(probes) + len(tables) + len(leaks) + 1)
    for number, at in enumerate(range(0, len(limits), CONSTRAINT_COPIES), 1):
        file = f"constraints{number}.cir"
        circuits[file] = constraint_circuit(corner, limits[at:at + CONSTRAINT_COPIES], entries, orders, vdd, file)

    folder.mkdir(parents=True, exist_ok=True)
    control = []
    for file, (lines, commands) in circuits.items():
        (folder / file).write_text("\n".join(lines) + "\n")
        control += commands
    session = [f"* javot characterisation at {corner['name']}", ".control", "set num_threads=1", "set ngbehavior=hsa",
               *control, "quit", ".endc", ".end"]
    (folder / "session.sp").write_text("\n".join(session) + "\n")
    return probes, tables, leaks, limits


# RESULTS
def need(found, name):
    if name not in found or not math.isfinite(found[name]):
        raise CharacterizeError(f"ngspice printed no {name}")
    return found[name]


def load_axis(cmin, cmax):
    """pF, from the lightest load cmin to the load that reaches MAX_TRANSITION."""
    if not 0 < cmin < cmax / 4:
        raise CharacterizeError(f"load axis from {cmin} to {cmax} pF is empty or reversed")
    return [cmin ** (1 - point / (LOAD_POINTS - 1)) * cmax ** (point / (LOAD_POINTS - 1)) for point in range(LOAD_POINTS)]


def figures(found, copy, window, edge, load, vdd):
    """(delay ns, transition ns, internal energy pJ) of one output edge of a table copy.

    The load's C V^2 is taken from the rising edge, so rise plus fall is the supply energy beyond the load's."""
    start = copy.origin + (window - 1) * copy.period
    delay = need(found, f"{copy.tag}_t{window}") * 1e9 - (start + ramp(SLEWS[copy.slew]) / 2)
    transition = need(found, f"{copy.tag}_s{window}") * 1e9
    supplied = (need(found, f"{copy.tag}_b{window}") - need(found, f"{copy.tag}_a{window}")) * METER
    standing = need(found, f"{copy.tag}_l{window}")
    charge = supplied + standing * copy.span * 1e-9
    energy = charge * vdd * 1e12 - (load * vdd * vdd if edge == "rise" else 0.0)
    if transition <= 0:
        raise CharacterizeError(f"{copy.cell} {copy.arc.related}->{copy.arc.output} {edge}: transition {transition:.4g} ns")
    moved = abs(standing - need(found, f"{copy.tag}_e{window}")) * copy.span * 1e-9 * vdd * 1e12
    if moved > SETTLE_ENERGY:
        raise CharacterizeError(f"{copy.cell} {copy.arc.related}->{copy.arc.output} {edge} at slew {SLEWS[copy.slew]:g} ns and "
                                f"{load:.4g} pF: the supply current still moves in the last {SETTLE_SPAN:g} ns of its window, "
                                f"{moved:.3g} pJ over the window")
    return delay, transition, energy


def collect(found, corner, cells, entries, tables, leaks, limits=()):
    """Tables, capacitances, leakage and a latch's constraints of each cell, in ns, pF, pJ and nW."""
    vdd = corner["vdd"]
    floor = LOAD_FLOOR * need(found, "probe_cmin") * 1e12
    results = {}
    for name in cells:
        entry = entries[name]
        # A cell with constant outputs has no arc to drive a load with, so it gets no load axis.
        timed = entry["kind"] == "sequential" or logic.arcs(entry)
        loads = load_axis(floor, need(found, f"probe_cmax_{name}") * 1e12) if timed else []
        results[name] = {"entry": entry, "slews": list(SLEWS), "loads": loads, "arcs": {}, "capacitance": {}, "leakage": {}}
    for copy in tables:
        load = results[copy.cell]["loads"][copy.load]
        simulated = need(found, f"load_{copy.tag}") * 1e12
        if abs(simulated - load) > LOAD_MATCH * load:
            raise CharacterizeError(f"{copy.cell} {copy.arc.related}: copy {copy.tag} was simulated into {simulated:.6g} pF, "
                                    f"not the {load:.6g} pF of its index")
        slew = need(found, f"{copy.tag}_i1") * 1e9
        if abs(slew - SLEWS[copy.slew]) > SLEW_MATCH * SLEWS[copy.slew]:
            raise CharacterizeError(f"{copy.cell} {copy.arc.related}: copy {copy.tag} ran at an input slew of {slew:.4g} ns, "
                                    f"not its {SLEWS[copy.slew]:g} ns")
        result = results[copy.cell]
        arc = result["arcs"].setdefault(copy.arc, {kind: [[None] * LOAD_POINTS for _ in SLEWS] for kind in liberty.TABLES})
        for window, edge in enumerate(edges(copy.arc), 1):
            delay, transition, energy = figures(found, copy, window, edge, load, vdd)
            arc[f"cell_{edge}"][copy.slew][copy.load] = delay
            arc[f"{edge}_transition"][copy.slew][copy.load] = transition
            arc[f"{edge}_power"][copy.slew][copy.load] = energy
            if (copy.slew, copy.load) == CAPACITANCE_POINT:
                pin = "rise_capacitance" if window == 1 else "fall_capacitance"
                farads = abs(input_charge(found, copy, window)) / vdd
                result["capacitance"].setdefault(copy.arc.related, {}).setdefault(pin, []).append(farads * 1e12)
    for copy in leaks:
        entry = entries[copy.cell]
        if entry["kind"] == "sequential":
            output = entry["outputs"][0]
            if (need(found, f"v(o{copy.index}_{output.lower()})") > vdd / 2) != bool(dict(copy.state)[output]):
                state = " ".join(f"{pin}={level}" for pin, level in copy.state)
                raise CharacterizeError(f"{copy.cell}: the leakage copy of {state} lost its stored level")
        current = need(found, f"i(vs{copy.index})")
        results[copy.cell]["leakage"][copy.state] = -current * vdd * 1e9
    for name, constraints in latch_constraints(found, limits).items():
        results[name]["constraints"] = constraints
        results[name]["constraint_slews"] = list(LATCH_SLEWS)
    under_floor(results, floor)
    return results


def under_floor(results, floor):
    """Fails where an input pin is lighter than the first load, so that a cell driving it would be looked up
    below the tables."""
    for name, result in results.items():
        for pin, edges in result["capacitance"].items():
            for edge, values in edges.items():
                if min(values) < floor:
                    raise CharacterizeError(f"{name} pin {pin}: {edge} {min(values):.6g} pF is under the first load, "
                                            f"{floor:.6g} pF")


# LATCHES
def latch_arcs(entry):
    """The data arc through the open latch and the enable arc, each to every output."""
    latch = entry.get("latch")
    if not latch or not {"enable", "data_in"} <= set(latch):
        raise CharacterizeError(f"{entry['name']}: the cell list gives no latch enable and data_in")
    enable, data = latch["enable"], latch["data_in"]
    found = []
    for output in entry["outputs"]:
        found += [logic.Arc(data, output, "positive_unate", ((enable, 1),)), logic.Arc(enable, output, "non_unate", ())]
    return found


def latch_states(entry):
    """Every input state with each stored level that it allows, as ((pin, level), ..., (output, level))."""
    latch = entry["latch"]
    found = []
    for state in logic.states(entry):
        levels = dict(state)
        for stored in (0, 1):
            if levels[latch["enable"]] and stored != levels[latch["data_in"]]:
                continue
            found.append(state + tuple((output, stored) for output in entry["outputs"]))
    return found


def enable_points(copy, slew, vdd):
    """The enable of an enable-arc copy: the output is set low, then the enable rises twice, first with the
    data high and then low, and falls between."""
    rise, origin, period = ramp(slew), copy.origin, copy.period
    close = origin - ramp(max(SLEWS)) - 0.25
    measured = ramped([(close + rise / 2, 0), (origin, 0), (origin + rise, vdd), (copy.fall_at, vdd), (copy.fall_at + rise, 0),
                       (origin + period, 0), (origin + period + rise, vdd)])
    return [(0, vdd), (close - rise / 2, vdd)] + measured


def enable_sources(copy, slew, vdd):
    """Enable and data sources of an enable-arc copy."""
    first, second = copy.origin - 1.0, copy.fall_at + copy.span + SETTLED
    data = [(0, 0), (first, 0), (first + STEP, vdd), (second, vdd), (second + STEP, 0)]
    return [pwl(f"vi{copy.net}", f"i{copy.net}", waveform(enable_points(copy, slew, vdd))),
            pwl(f"vd{copy.net}", f"d{copy.net}", waveform(data))]


def held(copy, entry, vdd):
    """nodeset line that puts a latch's leakage copy in its stored level, on the labelled storage nets."""
    stored = dict(copy.state)[entry["outputs"][0]]
    try:
        nets = storage.nets(EXTRACTED / f"{copy.cell}.spice", copy.cell, list(entry.get("storage", {})))
        levels = storage.levels(entry, stored)
    except storage.StorageError as error:
        raise CharacterizeError(str(error)) from None
    return [".nodeset " + " ".join(f"v(x{copy.index}.{nets[net]})={level * vdd:.6g}" for net, level in levels.items())]


def leakage_circuit(corner, cells, entries, orders, leaks, vdd):
    """(circuit lines, control lines) of one operating point over every leakage copy."""
    lines = header(corner, cells, f"javot leakage at {corner['name']}")
    lines.append(".param cmin=2f")
    control = ["source leakage.cir", "op"]
    for copy in leaks:
        entry = entries[copy.cell]
        lines += instance(copy, entry, orders[copy.cell], dict(copy.state), vdd=vdd)
        control.append(f"print i(vs{copy.index})")
        if entry["kind"] == "sequential":
            lines += held(copy, entry, vdd)
            control.append(f"print v(o{copy.index}_{entry['outputs'][0].lower()})")
    lines.append(".end")
    return lines, control + ["remcirc"]


def constraint_plan(cells, entries, first):
    """Setup and hold copies for each data edge at every enable and data slew, and pulse copies storing either level."""
    found, counter = [], first
    for name in cells:
        if entries[name]["kind"] != "sequential":
            continue
        for kind in ("setup", "hold"):
            for edge in (1, 0):
                for related in range(len(LATCH_SLEWS)):
                    for slew in range(len(LATCH_SLEWS)):
                        found.append(Copy(counter, name, kind=kind, edge=edge, related=related, slew=slew))
                        counter += 1
        for level in (1, 0):
            for related in range(len(LATCH_SLEWS)):
                found.append(Copy(counter, name, kind="pulse", edge=level, related=related))
                counter += 1
    return found


def bounds(copy):
    """(passing end, failing end) of a constraint copy's bracket, s."""
    return (PULSE_BOUND * 1e-9, 0.0) if copy.kind == "pulse" else (BOUND * 1e-9, -BOUND * 1e-9)


def expected(copy):
    """The output level that shows a constraint copy kept its timing: the new level for setup and pulse, the old for hold."""
    return 1 - copy.edge if copy.kind == "hold" else copy.edge


def constraint_copy(copy, entry, order, vdd):
    """The cell with its enable and data sources; parameter t{index} is the setup, hold or pulse width in s."""
    latch = entry["latch"]
    k, edge = copy.index, CONSTRAINT_EDGE * 1e-9
    enable, data = ramp(LATCH_SLEWS[copy.related]) * 1e-9, ramp(LATCH_SLEWS[copy.slew or 0]) * 1e-9
    step = STEP * 1e-9
    if copy.kind == "pulse":
        peak = f"{{{vdd}*min(1, 0.5 + t{k}/(2*{enable}))}}"
        gate = [(0, vdd), (0.3e-9, vdd), (0.3e-9 + step, 0), (f"{{{edge - enable / 2}}}", 0),
                (f"{{{edge} + min({enable}, t{k})/2}}", peak), (f"{{{edge} + t{k} - min({enable}, t{k})/2 + 1e-13}}", peak),
                (f"{{{edge} + t{k} + {enable / 2}}}", 0)]
        start = (1 - copy.edge) * vdd
        move = [(0, start), (0.8e-9, start), (0.8e-9 + step, copy.edge * vdd)]
    else:
        gate = [(0, vdd), (edge - enable / 2, vdd), (edge + enable / 2, 0)]
        at = f"{edge} - t{k}" if copy.kind == "setup" else f"{edge} + t{k}"
        start = (1 - copy.edge) * vdd
        move = [(0, start), (f"{{{at} - {data / 2}}}", start), (f"{{{at} + {data / 2}}}", copy.edge * vdd)]
    lines = instance(copy, entry, order, {latch["data_in"]: f"d{k}"}, latch["enable"], vdd=vdd)
    text = lambda points: [(time if isinstance(time, str) else f"{time:.6g}", f"{volts:.6g}" if not isinstance(volts, str) else volts)
                           for time, volts in points]
    return lines + [pwl(f"vi{k}", f"i{k}", text(gate)), pwl(f"vd{k}", f"d{k}", text(move))]


def bisection(copies, vdd, halvings=HALVINGS):
    """ngspice control lines: each copy at both ends of its bracket, then the bracket halved a fixed number of times.

    A setup or pulse copy keeps its timing when Q ends at the new level, a hold copy when Q never crosses half
    its swing. Prints TAG_pass and TAG_fail (1 where the copy kept its timing) and TAG_limit, the passing end, in s."""
    check = f"{CONSTRAINT_END - 0.5:.6g}n"
    threshold = 0.5 * vdd

    def outcome(copy, name):
        side = ">" if expected(copy) else "<"
        output = f"v(o{copy.index}_q)"
        if copy.kind == "hold":
            # Q must stand throughout: a glitch past half its swing is a lost hold, even if it settles back.
            measure = f"meas tran {copy.tag}_v {'min' if expected(copy) else 'max'} {output} from=0 to={check}"
        else:
            measure = f"meas tran {copy.tag}_v find {output} at={check}"
        return [measure, f"if {copy.tag}_v {side} {threshold:.6g}", f"let {name} = 1", "else", f"let {name} = 0", "end"]

    lines = []
    for end, index in (("pass", 0), ("fail", 1)):
        lines += [f"alterparam t{copy.index} = {bounds(copy)[index]:.6g}" for copy in copies]
        lines += ["reset", f"tran 10p {CONSTRAINT_END:.6g}n 0 {CONSTRAINT_STEP:.6g}n"]
        for copy in copies:
            lines += outcome(copy, f"{copy.tag}_{end}") + [f'echo "{copy.tag}_{end} = $&{copy.tag}_{end}"']
    for copy in copies:
        passing, failing = bounds(copy)
        lines += [f"set {copy.tag}_hi = {passing:.6g}", f"set {copy.tag}_lo = {failing:.6g}"]
    lines.append(f"repeat {halvings}")
    for copy in copies:
        lines += [f"let {copy.tag}_mid = (${copy.tag}_hi + ${copy.tag}_lo) / 2", f'set {copy.tag}_at = "$&{copy.tag}_mid"',
                  f"alterparam t{copy.index} = ${copy.tag}_at"]
    lines += ["reset", f"tran 10p {CONSTRAINT_END:.6g}n 0 {CONSTRAINT_STEP:.6g}n"]
    for copy in copies:
        lines += outcome(copy, f"{copy.tag}_ok")
        lines += [f"if {copy.tag}_ok > 0.5", f'set {copy.tag}_hi = "${copy.tag}_at"', "else", f'set {copy.tag}_lo = "${copy.tag}_at"', "end"]
    lines.append("end")
    lines += [f'echo "{copy.tag}_limit = ${copy.tag}_hi"' for copy in copies]
    return lines


def bracket(found, copy):
    """Raise unless the copy kept its timing at the passing end of its bracket and lost it at the failing end."""
    name = f"{copy.cell} {copy.kind} {'rise' if copy.edge else 'fall'}"
    if need(found, f"{copy.tag}_pass") != 1:
        raise CharacterizeError(f"{name}: the cell fails at the passing end of the bracket, {bounds(copy)[0] * 1e9:.4g} ns")
    if need(found, f"{copy.tag}_fail") != 0:
        raise CharacterizeError(f"{name}: the cell still passes at the failing end of the bracket, {bounds(copy)[1] * 1e9:.4g} ns")


def worst(values):
    """The longest of several limits, any of which a user may meet."""
    if not values:
        raise CharacterizeError("no limit to pick from")
    return max(values)


def latch_constraints(found, copies):
    """{cell: {"setup": {"rise": rows, "fall": rows}, "hold": ..., "pulse": row}}, ns, rows by enable slew then data slew.

    A pulse is the worst of storing either level, and no shorter than its own edges."""
    results = {}
    for copy in copies:
        bracket(found, copy)
        limit = need(found, f"{copy.tag}_limit") * 1e9
        cell = results.setdefault(copy.cell, {"setup": {}, "hold": {}, "pulse": {}})
        if copy.kind == "pulse":
            cell["pulse"].setdefault(copy.related, []).append(limit)
        else:
            rows = cell[copy.kind].setdefault("rise" if copy.edge else "fall", [[None] * len(LATCH_SLEWS) for _ in LATCH_SLEWS])
            rows[copy.related][copy.slew] = limit
    for cell in results.values():
        cell["pulse"] = [max(worst(cell["pulse"][related]), ramp(LATCH_SLEWS[related])) for related in sorted(cell["pulse"])]
    return results


# SESSION
def run(corner, cells, entries, folder):
    folder = Path(folder)
    _, tables, leaks, limits = decks(corner, cells, entries, folder)
    log = folder / "session.log"
    try:
        done = subprocess.run(["ngspice", "-b", "session.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    except FileNotFoundError:
        raise CharacterizeError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacterizeError(f"ngspice at {corner['name']} did not finish within the hour") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise CharacterizeError(f"ngspice at {corner['name']} exited with {done.returncode}; see {log}")
    return collect(values(done.stdout), corner, cells, entries, tables, leaks, limits)


def characterize(corner_name, out, work):
    entries = library()
    known = corners()
    if corner_name not in known:
        raise CharacterizeError(f"no corner {corner_name} in {CORNERS.name}")
    corner = known[corner_name]
    timed = ("logic", "sequential")
    cells = [name for name, entry in entries.items() if entry.get("drawn") and entry["kind"] in timed]
    results = run(corner, cells, entries, Path(work) / corner_name)
    others = [entry for name, entry in entries.items() if entry.get("drawn") and entry["kind"] not in timed]
    text = liberty.library(library_name(corner), corner, results, others, load())
    path = Path(out) / f"{library_name(corner)}.lib"
    path.write_text(text)
    return path


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="javot.characterize")
    parser.add_argument("corners", nargs="+", help="corner names of signoff/javot.limits.toml")
    parser.add_argument("--out", default=ROOT / "build" / "views")
    parser.add_argument("--work", default=ROOT / "build" / "characterize")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    Path(options.out).mkdir(parents=True, exist_ok=True)
    failed = False
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(options.corners)) as pool:
        jobs = {corner: pool.submit(characterize, corner, options.out, options.work) for corner in options.corners}
        for corner, job in jobs.items():
            try:
                print(f"javot.characterize: wrote {job.result()}")
            except (SpiceError, RuleError, liberty.LibertyError, logic.FunctionError) as error:
                print(f"javot.characterize: {corner}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
