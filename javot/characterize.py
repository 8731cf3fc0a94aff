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

from . import ROOT, liberty, logic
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


def source(copy, slew, vdd):
    """The switching input: rises at FIRST_EDGE, falls HALF_PERIOD later."""
    rise = ramp(slew)
    points = [(0, 0), (FIRST_EDGE, 0), (FIRST_EDGE + rise, vdd), (FIRST_EDGE + HALF_PERIOD, vdd), (FIRST_EDGE + HALF_PERIOD + rise, 0)]
    return f"vi{copy.index} i{copy.index} 0 pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")"


def edges(arc):
    """Output edges in the two windows: 'rise' or 'fall'."""
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def measures(copy, arc, vdd, charges=False):
    """meas lines for both output edges of a copy, and their names."""
    out = f"v(o{copy.index}_{arc.output.lower()})"
    lines = []
    for window, edge in enumerate(edges(arc), 1):
        start = FIRST_EDGE + (window - 1) * HALF_PERIOD
        stop = start + HALF_PERIOD
        low, high = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        lines += [
            f"meas tran {copy.tag}_t{window} when {out}={0.5 * vdd:.6g} {edge}=1",
            f"meas tran {copy.tag}_s{window} trig {out} val={low:.6g} {edge}=1 targ {out} val={high:.6g} {edge}=1",
            f"meas tran {copy.tag}_q{window} integ i(vs{copy.index}) from={start:.6g}n to={stop:.6g}n",
            f"meas tran {copy.tag}_l{window} find i(vs{copy.index}) at={stop - SETTLED:.6g}n",
        ]
        if charges:
            lines.append(f"meas tran {copy.tag}_c{window} integ i(vi{copy.index}) from={start:.6g}n to={stop:.6g}n")
    return lines


# DECK
def smallest(name, candidates):
    """ngspice control lines that set vector name to the least of the candidate expressions."""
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
        for arc in logic.arcs(entry):
            for load in PROBE_LOADS:
                probes.append(Copy(counter, name, arc=arc, slew=len(SLEWS) - 1, probe=load))
                counter += 1
            for slew in range(len(SLEWS)):
                for point in range(LOAD_POINTS):
                    tables.append(Copy(counter, name, arc=arc, slew=slew, load=point))
                    counter += 1
        for state in logic.states(entry):
            leaks.append(Copy(counter, name, state=state))
            counter += 1
    return probes, tables, leaks


def load_expression(cell, point):
    return f"{{cmin*pow(cmax_{cell}/cmin,{point}/{LOAD_POINTS - 1})}}"


def decks(corner, cells, entries, folder):
    """Write probe.cir, main.cir and session.sp into folder; return the plan."""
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

    # MAIN CIRCUIT
    main = header(corner, cells, f"javot tables at {corner['name']}")
    main.append(".param cmin=2f " + " ".join(f"cmax_{name}=100f" for name in cells))
    saved = []
    for copy in tables:
        entry = entries[copy.cell]
        loads = {copy.arc.output: load_expression(copy.cell, copy.load)}
        lines = instance(copy, entry, orders[copy.cell], dict(copy.arc.side), copy.arc.related, loads, vdd)
        main += lines + [source(copy, SLEWS[copy.slew], vdd)]
        saved += [f"v(o{copy.index}_{copy.arc.output.lower()})", f"i(vs{copy.index})"]
        if (copy.slew, copy.load) == CAPACITANCE_POINT:
            saved.append(f"i(vi{copy.index})")
    for copy in leaks:
        lines = instance(copy, entries[copy.cell], orders[copy.cell], dict(copy.state), vdd=vdd)
        main += lines
    main.append(".end")
    control += ["source main.cir", "alterparam cmin = $value_cmin"]
    control += [f"alterparam cmax_{name} = $value_{name}" for name in cells]
    control.append("reset")
    # A failed alterparam would leave the default loads in place while the Liberty index states others.
    for name in cells:
        heaviest = next(copy for copy in tables if copy.cell == name and copy.load == LOAD_POINTS - 1)
        control += [f"let simulated_{name} = @c{heaviest.index}_{heaviest.arc.output.lower()}[capacitance]", f"print simulated_{name}"]
    control.append("op")
    control += [f"print i(vs{copy.index})" for copy in leaks]
    control += ["save " + " ".join(saved), f"tran 10p {END:.6g}n"]
    for copy in tables:
        control += measures(copy, copy.arc, vdd, charges=(copy.slew, copy.load) == CAPACITANCE_POINT)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.cir").write_text("\n".join(probe) + "\n")
    (folder / "main.cir").write_text("\n".join(main) + "\n")
    session = [f"* javot characterisation at {corner['name']}", ".control", "set num_threads=1", "set ngbehavior=hsa",
               *control, "quit", ".endc", ".end"]
    (folder / "session.sp").write_text("\n".join(session) + "\n")
    return probes, tables, leaks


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
    start = FIRST_EDGE + (window - 1) * HALF_PERIOD
    delay = need(found, f"{copy.tag}_t{window}") * 1e9 - (start + ramp(SLEWS[copy.slew]) / 2)
    transition = need(found, f"{copy.tag}_s{window}") * 1e9
    charge = -(need(found, f"{copy.tag}_q{window}") - need(found, f"{copy.tag}_l{window}") * HALF_PERIOD * 1e-9)
    energy = charge * vdd * 1e12 - (load * vdd * vdd if edge == "rise" else 0.0)
    if transition <= 0:
        raise CharacterizeError(f"{copy.cell} {copy.arc.related}->{copy.arc.output} {edge}: transition {transition:.4g} ns")
    return delay, transition, energy


def collect(found, corner, cells, entries, tables, leaks):
    """Tables, capacitances and leakage of each cell, in ns, pF, pJ and nW."""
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
        current = need(found, f"i(vs{copy.index})")
        results[copy.cell]["leakage"][copy.state] = -current * vdd * 1e9
    return results


# SESSION
def run(corner, cells, entries, folder):
    folder = Path(folder)
    _, tables, leaks = decks(corner, cells, entries, folder)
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
    return collect(values(done.stdout), corner, cells, entries, tables, leaks)


def characterize(corner_name, out, work):
    entries = library()
    known = corners()
    if corner_name not in known:
        raise CharacterizeError(f"no corner {corner_name} in {CORNERS.name}")
    corner = known[corner_name]
    cells = [name for name, entry in entries.items() if entry.get("drawn") and entry["kind"] == "logic"]
    results = run(corner, cells, entries, Path(work) / corner_name)
    others = [entry for name, entry in entries.items() if entry.get("drawn") and entry["kind"] != "logic"]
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
