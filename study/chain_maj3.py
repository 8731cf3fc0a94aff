import argparse
import sys
import tempfile
from pathlib import Path

from benches import chain
from javot import ROOT, characterize, liberty, spice
from javot.rules import library

CELL = "jv_maj3_1"
STATES = {"b1c0": (("B", 1), ("C", 0)), "b0c1": (("B", 0), ("C", 1))}
STAGES = 4                          # after the shaping stage; stage 2 is measured and stage 3 loads it
LOADS = (2.8, 3.2, 3.6, 4.0)        # fF, capacitors in place of stage 3
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"


def launch(prefix, level, width):
    rest, away = ("0", "{vdd}") if level == "high" else ("{vdd}", "0")
    first, second = chain.LAUNCH_AT, chain.LAUNCH_AT + width
    return (f"v{prefix} {prefix}_in 0 pwl(0 {rest} {first:.4g}n {rest} {first + chain.EDGE:.4g}n {away} "
            f"{second:.4g}n {away} {second + chain.EDGE:.4g}n {rest})")


def stages(prefix, side, ports, entry, count, load=None):
    """Shaping stage and count stages with side inputs on the rails, as the characteriser holds them; with load,
    the last stage drives a capacitor of that many fF in place of a next stage."""
    nets = [f"{prefix}_in"] + [f"{prefix}_{number}" for number in range(count + 1)]
    sides = {pin: "vdd" if level else "0" for pin, level in side}
    lines = [spice.instance(f"{prefix}_{number}", CELL, ports, sides | {"A": net_in, "X": net_out})
             for number, (net_in, net_out) in enumerate(zip(nets, nets[1:]))]
    if load is not None:
        lines.append(f"c{prefix} {nets[-1]} 0 {load}f")
    return lines


def delays(prefix):
    """meas lines of stage 2's tplh and tphl and of its input's 20% to 80% times."""
    half, low, high = "{vdd*0.5}", "{vdd*0.2}", "{vdd*0.8}"
    before, after = f"v({prefix}_1)", f"v({prefix}_2)"
    return [f".meas tran {prefix}_tplh trig {before} val={half} rise=1 targ {after} val={half} rise=1",
            f".meas tran {prefix}_tphl trig {before} val={half} fall=1 targ {after} val={half} fall=1",
            f".meas tran {prefix}_slew_rise trig {before} val={low} rise=1 targ {before} val={high} rise=1",
            f".meas tran {prefix}_slew_fall trig {before} val={high} fall=1 targ {before} val={low} fall=1"]


def ramps(side, ports, entry, slews, loads):
    """Copies driven by straight ramps of the measured 20% to 80% times into the delay-equivalent loads: a settled
    rise, a settled fall, and a fall one characterisation window after a rise."""
    start, later = characterize.FIRST_EDGE, characterize.FIRST_EDGE + characterize.HALF_PERIOD
    rise, fall = characterize.ramp(slews["rise"] * 1e-3), characterize.ramp(slews["fall"] * 1e-3)
    sources = {"rise": [(0, 0), (start, 0), (start + rise, 1)],
               "fall": [(0, 1), (start, 1), (start + fall, 0)],
               "later": [(0, 0), (start, 0), (start + rise, 1), (later, 1), (later + fall, 0)]}
    sides = {pin: "vdd" if level else "0" for pin, level in side}
    lines = []
    for name, points in sources.items():
        load = loads["rise" if name == "rise" else "fall"]
        lines += [f"vramp_{name} ramp_{name}_in 0 pwl(" + " ".join(f"{time:.6g}n {{vdd*{level}}}" for time, level in points) + ")",
                  spice.instance(f"ramp_{name}", CELL, ports, sides | {"A": f"ramp_{name}_in", "X": f"ramp_{name}_out"}),
                  f"cramp_{name} ramp_{name}_out 0 {load:.4g}f"]
        edge = "rise" if name == "rise" else "fall"
        kind = "tplh" if name == "rise" else "tphl"
        lines.append(f".meas tran ramp_{name}_{kind} trig v(ramp_{name}_in) val={{vdd*0.5}} {edge}=1 "
                     f"targ v(ramp_{name}_out) val={{vdd*0.5}} {edge}=1")
    return lines


def ramp_stop():
    return characterize.FIRST_EDGE + characterize.HALF_PERIOD + 1.5


def run(folder, header, lines, stop):
    path = Path(folder) / "study.sp"
    path.write_text("\n".join([f"* {CELL} chain study", f'.include "{header}"', f'.include "{NETLIST}"', ".option klu",
                               "vsupply vdd 0 {vdd}", *lines, f".tran {chain.STEP}p {stop:.6g}n", ".end"]) + "\n")
    return spice.values(spice.batch(folder, path.name))


def ps(found, name):
    return spice.need(found, name) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.chain_maj3")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--widths", default="1.5,12,100", help="ns, launch pulse widths")
    options = parser.parse_args(argv)
    corner = characterize.corners()[options.corner]
    widths = [float(width) for width in options.widths.split(",")]
    entry = library()[CELL]
    ports = chain.order(CELL)
    cell = {group.name: group for group in liberty.read(ROOT / corner["lib"][0]).all("cell")}[CELL]
    pins = {pin.name: pin for pin in cell.all("pin")}
    pin_load = {edge: float(pins["A"].get(f"{edge}_capacitance")) for edge in ("rise", "fall")}

    with tempfile.TemporaryDirectory() as folder:
        header = Path(folder) / "header.spice"
        header.write_text("\n".join(["* models", *characterize.models(corner), f".temp {corner['temp']}",
                                     f".param vdd={corner['vdd']}"]) + "\n")
        for state, side in STATES.items():
            # EDGES AFTER A PULSE OF EACH WIDTH
            lines, names = [], []
            for number, width in enumerate(widths):
                for level in chain.POLARITIES:
                    prefix = f"w{number}{level}"
                    lines += [launch(prefix, level, width), *stages(prefix, side, ports, entry, STAGES), *delays(prefix)]
            found = run(folder, header, lines, chain.LAUNCH_AT + max(widths) + 2.5)
            settled = {"rise": ps(found, "w0high_tplh"), "fall": ps(found, "w0low_tphl")}
            slews = {"rise": ps(found, "w0high_slew_rise"), "fall": ps(found, "w0low_slew_fall")}
            print(f"{CELL} A with {state} at {options.corner}: settled tplh {settled['rise']:.2f} ps, tphl {settled['fall']:.2f} ps, "
                  f"tplh - tphl {settled['rise'] - settled['fall']:.2f} ps; input 20-80% {slews['rise']:.2f} ps rising, {slews['fall']:.2f} ps falling")
            for number, width in enumerate(widths):
                fall_after, rise_after = ps(found, f"w{number}high_tphl"), ps(found, f"w{number}low_tplh")
                high = settled["rise"] - fall_after
                low = rise_after - settled["fall"]
                print(f"  pulse {width:g} ns: tphl after a rise {fall_after:.2f} ps, tplh after a fall {rise_after:.2f} ps; "
                      f"tplh - tphl {high:.2f} ps for a high pulse, {low:.2f} ps for a low one, {abs(high - low):.2f} ps apart")

            # DELAY-EQUIVALENT LOAD OF THE NEXT STAGE
            lines = []
            for number, load in enumerate(LOADS):
                for level in chain.POLARITIES:
                    prefix = f"c{number}{level}"
                    lines += [launch(prefix, level, widths[0]), *stages(prefix, side, ports, entry, 2, load), *delays(prefix)]
            found = run(folder, header, lines, chain.LAUNCH_AT + widths[0] + 2.5)
            equivalent = {}
            for edge, level, kind in (("rise", "high", "tplh"), ("fall", "low", "tphl")):
                points = [(load, ps(found, f"c{number}{level}_{kind}")) for number, load in enumerate(LOADS)]
                below = [point for point in points if point[1] <= settled[edge]]
                above = [point for point in points if point[1] > settled[edge]]
                if not below or not above:
                    raise chain.ChainError(f"{state}: the {edge} delay {settled[edge]:.2f} ps lies outside the capacitors' {points}")
                (low_load, low_delay), (high_load, high_delay) = below[-1], above[0]
                equivalent[edge] = low_load + (settled[edge] - low_delay) * (high_load - low_load) / (high_delay - low_delay)
            timing = liberty.arc(cell, "X", "A", side)
            tables = {table.kind: liberty.values_of(table) for table in timing.groups}
            figures = {}
            for label, load in (("Liberty pin", pin_load), ("delay-equivalent", {edge: equivalent[edge] * 1e-3 for edge in equivalent})):
                rise = liberty.lookup(*tables["cell_rise"], slews["rise"] * 1e-3, load["rise"]) * 1e3
                fall = liberty.lookup(*tables["cell_fall"], slews["fall"] * 1e-3, load["fall"]) * 1e3
                figures[label] = (rise, fall, load)
            print(f"  delay-equivalent load of the next stage: {equivalent['rise']:.2f} fF rising, {equivalent['fall']:.2f} fF falling; "
                  f"Liberty rise_capacitance {pin_load['rise'] * 1e3:.2f} fF, fall_capacitance {pin_load['fall'] * 1e3:.2f} fF")
            for label, (rise, fall, _) in figures.items():
                print(f"  Liberty at the measured slews and {label} loads: tplh {rise:.2f} ps, tphl {fall:.2f} ps, tplh - tphl {rise - fall:.2f} ps")

            # STRAIGHT RAMPS, AS THE CHARACTERISER DRIVES
            found = run(folder, header, ramps(side, ports, entry, slews, equivalent), ramp_stop())
            rise, fall, later = ps(found, "ramp_rise_tplh"), ps(found, "ramp_fall_tphl"), ps(found, "ramp_later_tphl")
            print(f"  straight ramps at the measured slews into the delay-equivalent loads: tplh {rise:.2f} ps and tphl {fall:.2f} ps "
                  f"from settled inputs, tphl {later:.2f} ps {characterize.HALF_PERIOD:g} ns after a rise; tplh - tphl {rise - fall:.2f} ps settled, "
                  f"{rise - later:.2f} ps with the later fall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
