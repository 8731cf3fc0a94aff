import argparse
import os
import sys
from pathlib import Path

from javot import liberty, spice
from javot.characterize import SLEW_MATCH, ramp
from javot.rules import RuleError, corner_liberty, library

CELL = "jv_dice_1"
# Table points as (slew, load) indices of the Liberty's energy tables: the heaviest load at the fastest slew and
# at the three slowest, and the lightest load at the slowest.
POINTS = ((0, -1), (-3, -1), (-2, -1), (-1, -1), (-1, 0))
START = 3.0                         # ns, first measured edge
WINDOW = 30.0                       # ns, supply integral after each measured edge
GAP = 4.0                           # ns between the windows, for the enable's closing edge and the data change
SET_EDGE = 0.05                     # ns, ramp of the edges that only set a copy up
STEP = 5                            # ps, longest time step
READ = 0.1                          # ns before a window ends, where the standing current is read
SETTLE_SPAN = 2.0                   # ns before that, where it is read again
SETTLED_CURRENT = 2e-12             # A, most that the two reads may differ by
RAIL = 0.01                         # of vdd, from its rail that the output must end each window


class LatchEnergyError(Exception):
    pass


# LIBERTY POINTS
def energy_tables(path, cell=CELL):
    """{related pin: (slews, loads, rise_power rows, fall_power rows)} of the cell's output pin, from a Liberty file."""
    cells = {group.name: group for group in liberty.read(path).all("cell")}
    if cell not in cells:
        raise LatchEnergyError(f"{path}: no cell {cell}")
    entry = library()[cell]
    output = entry["outputs"][0]
    pin = next((group for group in cells[cell].all("pin") if group.name == output), None)
    if pin is None:
        raise LatchEnergyError(f"{path}: {cell} has no pin {output}")
    found = {}
    for group in pin.all("internal_power"):
        related = group.get("related_pin")
        kinds = {table.kind: liberty.values_of(table) for table in group.groups}
        if set(kinds) != {"rise_power", "fall_power"}:
            raise LatchEnergyError(f"{path}: {cell} {related}->{output} energy has {sorted(kinds)}, not rise_power and fall_power")
        (slews, loads, rise), (other_slews, other_loads, fall) = kinds["rise_power"], kinds["fall_power"]
        if (slews, loads) != (other_slews, other_loads):
            raise LatchEnergyError(f"{path}: {cell} {related}->{output} rise_power and fall_power have different indices")
        if related in found:
            raise LatchEnergyError(f"{path}: {cell} has two energy groups from {related}")
        found[related] = (slews, loads, rise, fall)
    latch = entry["latch"]
    for related in (latch["data_in"], latch["enable"]):
        if related not in found:
            raise LatchEnergyError(f"{path}: {cell} has no energy from {related} to {output}")
    return found


def points(tables, latch):
    """[(arc, slew index, load index, slew ns, load pF, Liberty rise plus fall pJ)] for every arc and point."""
    found = []
    for arc, related in (("data", latch["data_in"]), ("enable", latch["enable"])):
        slews, loads, rise, fall = tables[related]
        for slew, load in POINTS:
            slew, load = range(len(slews))[slew], range(len(loads))[load]
            found.append((arc, slew, load, slews[slew], loads[load], rise[slew][load] + fall[slew][load]))
    return found


# DECK
def windows():
    """(start, stop) ns of the two measured windows: the output rises in the first and falls in the second."""
    second = START + WINDOW + GAP
    return (START, START + WINDOW), (second, second + WINDOW)


def pwl(name, net, points):
    return f"v{name} {net} 0 pwl(" + " ".join(f"{time:.6g}n {volts}" for time, volts in points) + ")"


def sources(index, arc, slew):
    """Data and enable sources of one copy.

    A data copy holds the enable high and moves the data at the start of each window. An enable copy closes the
    latch on a low output, raises the data, and opens it at the first window's start; it closes again at the
    first window's end, lowers the data and opens at the second window's start."""
    (first, _), (second, _) = windows()
    edge, high = ramp(slew), "{vdd}"
    if arc == "data":
        data = [(0, 0), (first, 0), (first + edge, high), (second, high), (second + edge, 0)]
        return [pwl(f"d{index}", f"d{index}", data), pwl(f"g{index}", f"g{index}", [(0, high)])]
    closing, middle = first - GAP / 2, second - GAP / 2
    data = [(0, 0), (first - GAP / 4, 0), (first - GAP / 4 + SET_EDGE, high), (middle, high), (middle + SET_EDGE, 0)]
    enable = [(0, high), (closing, high), (closing + SET_EDGE, 0), (first, 0), (first + edge, high),
              (second - GAP, high), (second - GAP + SET_EDGE, 0), (second, 0), (second + edge, high)]
    return [pwl(f"d{index}", f"d{index}", data), pwl(f"g{index}", f"g{index}", enable)]


def measures(index, arc, vdd):
    """meas lines of one copy: its switching input's slew, and in each window the supply charge, the standing
    current read twice and the output level."""
    driven = f"v({'d' if arc == 'data' else 'g'}{index})"
    lines = [f".meas tran k{index}_slew trig {driven} val={0.2 * vdd:.6g} rise=1 targ {driven} val={0.8 * vdd:.6g} rise=1"]
    for window, (start, stop) in enumerate(windows(), 1):
        lines += [f".meas tran k{index}_q{window} integ i(vs{index}) from={start:.6g}n to={stop:.6g}n",
                  f".meas tran k{index}_i{window} find i(vs{index}) at={stop - READ:.6g}n",
                  f".meas tran k{index}_j{window} find i(vs{index}) at={stop - READ - SETTLE_SPAN:.6g}n",
                  f".meas tran k{index}_v{window} find v(q{index}) at={stop - READ:.6g}n"]
    return lines


def deck(header, netlist, order, entry, found, vdd):
    """One circuit of a copy for each point, each with its own supply and load."""
    latch = entry["latch"]
    lines = [f"* {CELL} rise plus fall internal energy at the Liberty's points", f'.include "{header}"', f'.include "{netlist}"',
             f".param vdd={vdd:.6g}"]
    meas = []
    for index, (arc, _, _, slew, load, _) in enumerate(found):
        nets = {latch["data_in"]: f"d{index}", latch["enable"]: f"g{index}", entry["outputs"][0]: f"q{index}"}
        try:
            lines.append(spice.instance(str(index), CELL, order, nets, supply=f"s{index}"))
        except spice.SpiceError as error:
            raise LatchEnergyError(str(error)) from None
        lines += [f"vs{index} s{index} 0 {{vdd}}", f"c{index} q{index} 0 {load:.6g}p", *sources(index, arc, slew)]
        meas += measures(index, arc, vdd)
    stop = windows()[1][1]
    return lines + [f".tran {STEP}p {stop:.6g}n 0 {STEP}p", *meas, ".end"]


# FIGURES
def energy(found, index, load, vdd):
    """pJ of one copy's rise plus fall internal energy: the supply's energy in both windows less the standing
    current's and the load's C V^2."""
    total = 0.0
    for window, (start, stop) in enumerate(windows(), 1):
        charge = spice.need(found, f"k{index}_q{window}")
        standing = spice.need(found, f"k{index}_i{window}")
        earlier = spice.need(found, f"k{index}_j{window}")
        if abs(standing - earlier) > SETTLED_CURRENT:
            raise LatchEnergyError(f"copy {index}: the supply current still moves {abs(standing - earlier) * 1e12:.3g} pA "
                                   f"over the last {SETTLE_SPAN:g} ns of window {window}")
        level, rail = spice.need(found, f"k{index}_v{window}"), vdd if window == 1 else 0.0
        if abs(level - rail) > RAIL * vdd:
            raise LatchEnergyError(f"copy {index}: the output ends window {window} at {level:.4g} V, not at {rail:g} V")
        total += -(charge - standing * (stop - start) * 1e-9) * vdd
    return total * 1e12 - load * vdd * vdd


def report(text, found, vdd):
    """Figure lines: each point's simulated and Liberty energy and their difference, and the worst difference."""
    values = spice.values(text)
    lines, worst = [], None
    for index, (arc, slew, load_index, slew_ns, load, table) in enumerate(found):
        measured_slew = spice.need(values, f"k{index}_slew") * 1e9
        if abs(measured_slew - slew_ns) > SLEW_MATCH * slew_ns:
            raise LatchEnergyError(f"copy {index}: input slew {measured_slew:.4g} ns, not the table's {slew_ns:g} ns")
        simulated = energy(values, index, load, vdd)
        if simulated <= 0:
            raise LatchEnergyError(f"copy {index}: simulated internal energy {simulated:.4g} pJ is not positive")
        error = abs(table - simulated) / simulated * 100
        name = f"{arc}_s{slew}_l{load_index}"
        lines += [f"{name}_pj = {simulated:.5f}", f"{name}_liberty_pj = {table:.5f}", f"{name}_error_pct = {error:.2f}"]
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise LatchEnergyError("no point to compare")
    return lines + [f"error_pct = {worst:.2f}"]


# COMMAND
def run(folder, header, netlist, liberty_path, vdd):
    entry = library()[CELL]
    found = points(energy_tables(liberty_path), entry["latch"])
    try:
        order = spice.ports(netlist, CELL)
    except spice.SpiceError as error:
        raise LatchEnergyError(str(error)) from None
    folder, header, netlist = Path(folder), Path(header).resolve(), Path(netlist).resolve()
    (folder / "latch_energy.sp").write_text("\n".join(deck(header, netlist, order, entry, found, vdd)) + "\n")
    return report(spice.batch(folder, "latch_energy.sp", timeout=1800), found, vdd)


def main(argv=None):
    argparse.ArgumentParser(prog="benches.latch_energy").parse_args(argv)
    try:
        folder, header, netlist, vdd = (os.environ.get(name) for name in
                                        ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
        if not (folder and header and netlist and vdd):
            raise LatchEnergyError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
        print("\n".join(run(folder, header, netlist, corner_liberty(), float(vdd))))
    except (LatchEnergyError, RuleError, liberty.LibertyError, spice.SpiceError, ValueError) as error:
        print(f"benches.latch_energy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
