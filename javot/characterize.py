import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import ROOT, liberty, logic, storage
from .rules import RuleError, library, load

SLEWS = (0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5)  # ns, 20% to 80%
LOAD_POINTS = 7
MAX_TRANSITION = 1.5                # ns
PROBE_LOADS = (0.1, 0.2)            # pF
FIRST_EDGE = 0.5                    # ns, start of the first input ramp
HALF_PERIOD = 12.0                  # ns from one input edge to the next
END = FIRST_EDGE + 2 * HALF_PERIOD  # ns
SETTLED = 0.2                       # ns before a window ends, where the standing current is read
CAPACITANCE_POINT = (2, 0)          # slew and load index of the copy whose input charge gives the pin capacitance
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-13"
LATCH_SLEWS = (0.01, 1.5)           # ns, constraint index of the enable and data edges
HALVINGS = 9                        # of each constraint's bracket
BOUND = 1.5                         # ns, setup and hold brackets run from -BOUND to BOUND
PULSE_BOUND = 2.5                   # ns, the pulse bracket runs from 0 to PULSE_BOUND
LATCH_ORIGIN = 4.0                  # ns, first measured enable edge, after the copy is set up
LATCH_SPAN = 4.0                    # ns, supply integral after each measured edge of a latch
LATCH_PERIOD = 8.5                  # ns between a latch copy's two measured edges
STEP = 0.05                         # ns, ramp of the edges that only set a copy up
LATCH_STEP = 0.05                   # ns, longest time step of a latch's transients; the step control still resolves each edge
LOGIC_STEP = 0.1                    # ns, longest time step of the logic tables, for the quiet part of each window
CONSTRAINT_EDGE = 3.0               # ns, the enable edge that a constraint copy is timed against
CONSTRAINT_END = 8.0                # ns
POWER_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")
CORNERS = ROOT / "signoff" / "javot.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
_VALUE = re.compile(r"^\s*([a-z_][\w()]*)\s*=\s*(\S+)")
_FAILED = re.compile(r"failed|error|aborted|too small|singular|no convergence|not found", re.I)


class CharacterizeError(Exception):
    pass


# CORNERS
def corners(path=CORNERS):
    try:
        with open(path, "rb") as handle:
            found = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CharacterizeError(f"{path}: {error}") from None
    if not found:
        raise CharacterizeError(f"{path}: no [[corner]]")
    return found


def library_name(corner):
    temperature = f"{round(corner['temp']):03d}C".replace("-", "n")
    volts = f"{corner['vdd']:.2f}".replace(".", "v")
    return f"javot__{corner['process']}_{temperature}_{volts}"


# NETLISTS
def ports(path, name):
    """The port list of .subckt name in an extracted netlist."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharacterizeError(f"{path}: no extracted netlist; run signoff extract first") from None
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharacterizeError(f"{path}: no .subckt {name}")
    return match[1].split()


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

    @property
    def tag(self):
        return f"k{self.index}"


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


def source(copy, slew, vdd):
    """The switching input: rises at the copy's origin, falls one period later."""
    rise, first, second = ramp(slew), copy.origin, copy.origin + copy.period
    points = [(0, 0), (first, 0), (first + rise, vdd), (second, vdd), (second + rise, 0)]
    return pwl(f"vi{copy.index}", f"i{copy.index}", [(f"{time:.6g}n", f"{volts:.6g}") for time, volts in points])


def edges(arc):
    """Output edges in the two windows: 'rise' or 'fall'."""
    return ("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall")


def measures(copy, arc, vdd, charges=False):
    """meas lines for both output edges of a copy, and their names."""
    out = f"v(o{copy.index}_{arc.output.lower()})"
    lines = []
    for window, edge in enumerate(edges(arc), 1):
        start = copy.origin + (window - 1) * copy.period
        stop = start + copy.span
        low, high = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        lines += [
            f"meas tran {copy.tag}_t{window} when {out}={0.5 * vdd:.6g} {edge}=1",
            f"meas tran {copy.tag}_s{window} trig {out} val={low:.6g} {edge}=1 targ {out} val={high:.6g} {edge}=1",
            f"meas tran {copy.tag}_q{window} integ i(vs{copy.index}) from={start:.6g}n to={stop:.6g}n",
            f"meas tran {copy.tag}_l{window} find i(vs{copy.index}) at={stop - SETTLED:.6g}n",
        ]
        if charges:
            if window == 2 and copy.fall_at is not None:
                start, stop = copy.fall_at, copy.fall_at + copy.span
            lines.append(f"meas tran {copy.tag}_c{window} integ i(vi{copy.index}) from={start:.6g}n to={stop:.6g}n")
    return lines


# DECK
def smallest(name, candidates):
    """ngspice control lines that set vector name to the least of the candidate expressions."""
    if not candidates:
        raise CharacterizeError(f"{name}: no candidate to take the least of")
    lines = [f"let {name} = {candidates[0]}"]
    for candidate in candidates[1:]:
        lines += [f"let candidate = {candidate}", f"if candidate < {name}", f"let {name} = candidate", "end"]
    return lines


def header(corner, cells, title):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterizeError("PDK_ROOT is not set")
    models = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise CharacterizeError(f"{models}: no such file")
    lines = [f"* {title}", f'.lib "{models}" {corner["process"]}', f".temp {corner['temp']}", f".param vdd={corner['vdd']}", OPTIONS]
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
            timing = {"span": LATCH_SPAN, "period": LATCH_PERIOD} if latch else {}
            if enable:
                timing |= {"origin": LATCH_ORIGIN, "fall_at": LATCH_ORIGIN + LATCH_SPAN}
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
    return f"{{cmin*pow(cmax_{cell}/cmin,{point}/{LOAD_POINTS - 1})}}"


def table_circuit(corner, cells, entries, orders, tables, leaks, vdd, file):
    """(circuit lines, control lines) of one transient over the table copies and one operating point over the leakage copies."""
    latched = entries[cells[0]]["kind"] == "sequential"
    lines = header(corner, cells, f"javot tables at {corner['name']}")
    lines.append(".param cmin=2f " + " ".join(f"cmax_{name}=100f" for name in cells))
    saved = []
    for copy in tables:
        entry = entries[copy.cell]
        loads = {copy.arc.output: load_expression(copy.cell, copy.load)}
        if copy.arc.sense == "non_unate":
            data = entry["latch"]["data_in"]
            lines += instance(copy, entry, orders[copy.cell], {data: f"d{copy.index}"}, copy.arc.related, loads, vdd)
            lines += enable_sources(copy, SLEWS[copy.slew], vdd)
        else:
            lines += instance(copy, entry, orders[copy.cell], dict(copy.arc.side), copy.arc.related, loads, vdd)
            lines.append(source(copy, SLEWS[copy.slew], vdd))
        saved += [f"v(o{copy.index}_{copy.arc.output.lower()})", f"i(vs{copy.index})"]
        if (copy.slew, copy.load) == CAPACITANCE_POINT:
            saved.append(f"i(vi{copy.index})")
    for copy in leaks:
        lines += instance(copy, entries[copy.cell], orders[copy.cell], dict(copy.state), vdd=vdd)
    lines.append(".end")
    control = [f"source {file}", "alterparam cmin = $value_cmin"]
    control += [f"alterparam cmax_{name} = $value_{name}" for name in cells]
    control.append("reset")
    # A failed alterparam would leave the default loads in place while the Liberty index states others.
    for name in cells:
        heaviest = next(copy for copy in tables if copy.cell == name and copy.load == LOAD_POINTS - 1)
        control += [f"let simulated_{name} = @c{heaviest.index}_{heaviest.arc.output.lower()}[capacitance]", f"print simulated_{name}"]
    if not latched:
        control.append("op")
        control += [f"print i(vs{copy.index})" for copy in leaks]
        control += ["save " + " ".join(saved), f"tran 10p {END:.6g}n 0 {LOGIC_STEP:.6g}n"]
    else:
        stop = max(copy.origin + copy.period + copy.span for copy in tables) + SETTLED
        control += ["save " + " ".join(saved), f"tran 10p {stop:.6g}n 0 {LATCH_STEP:.6g}n"]
    for copy in tables:
        control += measures(copy, copy.arc, vdd, charges=(copy.slew, copy.load) == CAPACITANCE_POINT)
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

    # PROBE CIRCUIT
    probe = header(corner, sorted(set(cells) | {"jv_inv_1"}), f"javot probe at {corner['name']}")
    control = []
    reference = Copy(len(probes) + len(tables) + len(leaks), "jv_inv_1", arc=logic.arcs(inverter)[0], slew=CAPACITANCE_POINT[0])
    for copy in probes + [reference]:
        side = dict(copy.arc.side)
        load = {copy.arc.output: f"{copy.probe}p" if copy.probe else "2f"}
        lines = instance(copy, entries[copy.cell], orders[copy.cell], side, copy.arc.related, load, vdd)
        probe += lines + [source(copy, SLEWS[copy.slew], vdd)]
    probe.append(".end")
    control += ["source probe.cir", f"tran 10p {END:.6g}n"]
    control += measures(reference, reference.arc, vdd, charges=True)
    control.append(f"let cmin = abs({reference.tag}_c1) / {vdd}")
    for name in cells:
        pairs = [probes[at:at + 2] for at in range(0, len(probes), 2) if probes[at].cell == name]
        estimates = []
        for light, heavy in pairs:
            control += measures(light, light.arc, vdd) + measures(heavy, heavy.arc, vdd)
            for window in (1, 2):
                slope = f"({heavy.tag}_s{window} - {light.tag}_s{window})"
                estimates.append(f"{heavy.probe}e-12 + ({MAX_TRANSITION}e-9 - {heavy.tag}_s{window}) * {heavy.probe - light.probe:.6g}e-12 / {slope}")
        control += smallest(f"cmax_{name}", estimates)
    control.append('echo "probe_cmin = $&cmin"')
    control += [f'echo "probe_cmax_{name} = $&cmax_{name}"' for name in cells]
    control.append('set value_cmin = "$&cmin"')
    control += [f'set value_{name} = "$&cmax_{name}"' for name in cells]

    # TABLE CIRCUITS
    # Latches get a circuit of their own with shorter windows, so that their many devices do not step through
    # the edges of the logic cells. Every source of a circuit loads more slowly than the one before it in
    # the same ngspice session, so the circuits are few.
    circuits = {}
    for kind, file in (("logic", "main.cir"), ("sequential", "latch.cir")):
        group = [name for name in cells if entries[name]["kind"] == kind]
        if group:
            plain = [c for c in leaks if c.cell in group] if kind == "logic" else []
            circuits[file] = table_circuit(corner, group, entries, orders, [c for c in tables if c.cell in group],
                                           plain, vdd, file)
    # A latch's leakage copies get a small circuit of their own: the solver of a large one may step its
    # sources from zero, which drops the nodeset that holds each stored level.
    latched = [c for c in leaks if entries[c.cell]["kind"] == "sequential"]
    if latched:
        group = sorted({copy.cell for copy in latched})
        circuits["leakage.cir"] = leakage_circuit(corner, group, entries, orders, latched, vdd)
    for file, (lines, commands) in circuits.items():
        control += commands

    # CONSTRAINT CIRCUIT
    limits = constraint_plan(cells, entries, len(probes) + len(tables) + len(leaks) + 1)
    if limits:
        bench = header(corner, sorted({copy.cell for copy in limits}), f"javot latch constraints at {corner['name']}")
        bench.append(".param cmin=2f " + " ".join(f"t{copy.index}={bounds(copy)[0]:.6g}" for copy in limits))
        for copy in limits:
            bench += constraint_copy(copy, entries[copy.cell], orders[copy.cell], vdd)
        bench.append(".end")
        control += ["source constraints.cir", "alterparam cmin = $value_cmin", "reset"]
        control += bisection(limits, vdd)

    folder.mkdir(parents=True, exist_ok=True)
    if limits:
        (folder / "constraints.cir").write_text("\n".join(bench) + "\n")
    (folder / "probe.cir").write_text("\n".join(probe) + "\n")
    for file, (lines, _) in circuits.items():
        (folder / file).write_text("\n".join(lines) + "\n")
    session = [f"* javot characterisation at {corner['name']}", ".control", "set num_threads=1", "set ngbehavior=hsa",
               *control, "quit", ".endc", ".end"]
    (folder / "session.sp").write_text("\n".join(session) + "\n")
    return probes, tables, leaks, limits


# RESULTS
def values(text):
    """{name: value} of the 'name = number' lines of an ngspice log; fails on any failed measure or error."""
    bad = [line.strip() for line in text.splitlines() if _FAILED.search(line) and "warning" not in line.lower()]
    if bad:
        raise CharacterizeError(f"ngspice: {bad[0][:160]}" + (f" and {len(bad) - 1} more" if len(bad) > 1 else ""))
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line.lower())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
    return found


def need(found, name):
    if name not in found or not math.isfinite(found[name]):
        raise CharacterizeError(f"ngspice printed no {name}")
    return found[name]


def load_axis(cmin, cmax):
    """pF, from one jv_inv_1 input to the load that reaches MAX_TRANSITION."""
    if not 0 < cmin < cmax / 4:
        raise CharacterizeError(f"load axis from {cmin} to {cmax} pF is empty or reversed")
    return [cmin ** (1 - point / (LOAD_POINTS - 1)) * cmax ** (point / (LOAD_POINTS - 1)) for point in range(LOAD_POINTS)]


def figures(found, copy, window, edge, load, vdd):
    """(delay ns, transition ns, internal energy pJ) of one output edge of a table copy.

    The load's C V^2 is taken from the rising edge, so rise plus fall is the supply energy beyond the load's."""
    start = copy.origin + (window - 1) * copy.period
    delay = need(found, f"{copy.tag}_t{window}") * 1e9 - (start + ramp(SLEWS[copy.slew]) / 2)
    transition = need(found, f"{copy.tag}_s{window}") * 1e9
    charge = -(need(found, f"{copy.tag}_q{window}") - need(found, f"{copy.tag}_l{window}") * copy.span * 1e-9)
    energy = charge * vdd * 1e12 - (load * vdd * vdd if edge == "rise" else 0.0)
    if transition <= 0:
        raise CharacterizeError(f"{copy.cell} {copy.arc.related}->{copy.arc.output} {edge}: transition {transition:.4g} ns")
    return delay, transition, energy


def collect(found, corner, cells, entries, tables, leaks, limits=()):
    """Tables, capacitances, leakage and a latch's constraints of each cell, in ns, pF, pJ and nW."""
    vdd = corner["vdd"]
    cmin = need(found, "probe_cmin") * 1e12
    results = {}
    for name in cells:
        entry = entries[name]
        loads = load_axis(cmin, need(found, f"probe_cmax_{name}") * 1e12)
        simulated = need(found, f"simulated_{name}") * 1e12
        if abs(simulated - loads[-1]) > 1e-4 * loads[-1]:
            raise CharacterizeError(f"{name}: the heaviest load simulated is {simulated:.6g} pF, not the {loads[-1]:.6g} pF of the index")
        results[name] = {"entry": entry, "slews": list(SLEWS), "loads": loads, "arcs": {}, "capacitance": {}, "leakage": {}}
    for copy in tables:
        result = results[copy.cell]
        arc = result["arcs"].setdefault(copy.arc, {kind: [[None] * LOAD_POINTS for _ in SLEWS] for kind in liberty.TABLES})
        load = result["loads"][copy.load]
        for window, edge in enumerate(edges(copy.arc), 1):
            delay, transition, energy = figures(found, copy, window, edge, load, vdd)
            arc[f"cell_{edge}"][copy.slew][copy.load] = delay
            arc[f"{edge}_transition"][copy.slew][copy.load] = transition
            arc[f"{edge}_power"][copy.slew][copy.load] = energy
            if (copy.slew, copy.load) == CAPACITANCE_POINT:
                pin = "rise_capacitance" if window == 1 else "fall_capacitance"
                farads = abs(need(found, f"{copy.tag}_c{window}")) / vdd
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
    return results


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


def enable_sources(copy, slew, vdd):
    """Enable and data sources of an enable-arc copy: the output is set low, then the enable rises twice,
    first with the data high and then low, and falls between."""
    rise, origin, period = ramp(slew), copy.origin, copy.period
    close = origin - ramp(max(SLEWS)) - 0.25
    enable = [(0, vdd), (close - rise / 2, vdd), (close + rise / 2, 0), (origin, 0), (origin + rise, vdd),
              (copy.fall_at, vdd), (copy.fall_at + rise, 0), (origin + period, 0), (origin + period + rise, vdd)]
    first, second = origin - 1.0, copy.fall_at + copy.span + SETTLED
    data = [(0, 0), (first, 0), (first + STEP, vdd), (second, vdd), (second + STEP, 0)]
    return [pwl(f"vi{copy.index}", f"i{copy.index}", [(f"{time:.6g}n", f"{volts:.6g}") for time, volts in enable]),
            pwl(f"vd{copy.index}", f"d{copy.index}", [(f"{time:.6g}n", f"{volts:.6g}") for time, volts in data])]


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
    """(circuit lines, control lines) of one operating point over the leakage copies of latches."""
    lines = header(corner, cells, f"javot latch leakage at {corner['name']}")
    lines.append(".param cmin=2f")
    for copy in leaks:
        entry = entries[copy.cell]
        lines += instance(copy, entry, orders[copy.cell], dict(copy.state), vdd=vdd) + held(copy, entry, vdd)
    lines.append(".end")
    control = ["source leakage.cir", "op"]
    for copy in leaks:
        output = entries[copy.cell]["outputs"][0].lower()
        control += [f"print i(vs{copy.index})", f"print v(o{copy.index}_{output})"]
    return lines, control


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
        lines += ["reset", f"tran 10p {CONSTRAINT_END:.6g}n 0 {LATCH_STEP:.6g}n"]
        for copy in copies:
            lines += outcome(copy, f"{copy.tag}_{end}") + [f'echo "{copy.tag}_{end} = $&{copy.tag}_{end}"']
    for copy in copies:
        passing, failing = bounds(copy)
        lines += [f"set {copy.tag}_hi = {passing:.6g}", f"set {copy.tag}_lo = {failing:.6g}"]
    lines.append(f"repeat {halvings}")
    for copy in copies:
        lines += [f"let {copy.tag}_mid = (${copy.tag}_hi + ${copy.tag}_lo) / 2", f'set {copy.tag}_at = "$&{copy.tag}_mid"',
                  f"alterparam t{copy.index} = ${copy.tag}_at"]
    lines += ["reset", f"tran 10p {CONSTRAINT_END:.6g}n 0 {LATCH_STEP:.6g}n"]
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="javot.characterize")
    parser.add_argument("corners", nargs="+", help="corner names of signoff/javot.limits.toml")
    parser.add_argument("--out", default=ROOT / "build" / "views")
    parser.add_argument("--work", default=ROOT / "build" / "characterize")
    options = parser.parse_args(argv)
    Path(options.out).mkdir(parents=True, exist_ok=True)
    failed = False
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(options.corners)) as pool:
        jobs = {corner: pool.submit(characterize, corner, options.out, options.work) for corner in options.corners}
        for corner, job in jobs.items():
            try:
                print(f"javot.characterize: wrote {job.result()}")
            except (CharacterizeError, RuleError, liberty.LibertyError, logic.FunctionError) as error:
                print(f"javot.characterize: {corner}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
