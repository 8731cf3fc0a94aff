import argparse
import sys
import tempfile
from pathlib import Path

from benches import chain
from javot import ROOT, characterize, spice
from javot.rules import library

CUT = 3                             # stages of the cut chain
NETLISTS = ROOT / "build" / "extracted"


def circuit(name, count, header, entries):
    """Both launches of one chain of count stages, with the bench's launch, shaping stage, tie and terminating stage."""
    stage = chain.CHAINS[name]
    cells = {stage.cell} | ({chain.TIE} if stage.side else set())
    ports = {cell: chain.order(cell) for cell in cells}
    netlists = [NETLISTS / f"{cell}.spice" for cell in sorted(cells)]
    if missing := [path for path in netlists if not path.is_file()]:
        raise chain.ChainError(f"{missing[0]}: no extracted netlist")
    lines = [f"* {name} chain of {count} stages", f'.include "{header}"', *(f'.include "{path}"' for path in netlists),
             ".option klu", "vsupply vdd 0 {vdd}"]
    for level in chain.POLARITIES:
        lines += chain.chain_lines(name, level, ports, entries, count)
    return lines


def direct(name, level, inverted):
    """meas lines of each cut stage's tplh and tphl, from its own input to its own output."""
    half = "{vdd*0.5}"
    lines = []
    for number in range(1, CUT + 1):
        before, after = f"v({name}_{level}_{number - 1})", f"v({name}_{level}_{number})"
        for out in ("rise", "fall"):
            into = ("fall" if out == "rise" else "rise") if inverted else out
            lines.append(f".meas tran {name}_{level}_t{out}{number} trig {before} val={half} {into}=1 targ {after} val={half} {out}=1")
    return lines


def run(folder, lines):
    path = Path(folder) / "check.sp"
    path.write_text("\n".join(lines + [f".tran {chain.STEP}p {chain.STOP:g}n", ".end"]) + "\n")
    return spice.values(spice.batch(folder, path.name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.chain_check")
    parser.add_argument("chain", nargs="?", default="inv", choices=sorted(chain.CHAINS))
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    corner = characterize.corners()[options.corner]
    entries = library()
    name, stage = options.chain, chain.CHAINS[options.chain]
    inverted = chain.inverting(stage, entries)
    with tempfile.TemporaryDirectory() as folder:
        header = Path(folder) / "header.spice"
        header.write_text("\n".join(["* models", *characterize.models(corner), f".temp {corner['temp']}",
                                     f".param vdd={corner['vdd']}"]) + "\n")

        # WHOLE CHAIN, AS THE BENCH MEASURES IT
        lines = circuit(name, chain.STAGES, header, entries)
        for level in chain.POLARITIES:
            lines += chain.measures(name, level)
        found = run(folder, lines)
        whole = {}
        for level, launch in chain.POLARITIES.items():
            expected = chain.polarities(stage, entries, launch)
            changes = chain.signed_changes(chain.widths(found, name, level, expected), expected)
            whole[level] = (sum(changes) / len(changes), changes[:CUT])

        # CUT CHAIN, EACH STAGE MEASURED DIRECTLY
        lines = circuit(name, CUT, header, entries)
        for level in chain.POLARITIES:
            lines += direct(name, level, inverted) + chain.measures(name, level, CUT)
        found = run(folder, lines)

    for level in chain.POLARITIES:
        differences = [(spice.need(found, f"{name}_{level}_trise{number}") - spice.need(found, f"{name}_{level}_tfall{number}")) * 1e12
                       for number in range(1, CUT + 1)]
        expected = chain.polarities(stage, entries, chain.POLARITIES[level], CUT)
        cut = chain.signed_changes(chain.widths(found, name, level, expected), expected)
        mean, first = whole[level]
        print(f"{name} at {options.corner}, launch {level}: {chain.STAGES}-stage mean from widths {mean:.3f} ps")
        for number, (width, own, measured) in enumerate(zip(first, cut, differences), 1):
            print(f"  stage {number}: signed width change {width:.3f} ps in the {chain.STAGES}-stage chain, {own:.3f} ps in the {CUT}-stage chain; "
                  f"tplh - tphl measured directly in the {CUT}-stage chain {measured:.3f} ps")
        print(f"  {CUT}-stage direct mean {sum(differences) / CUT:.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
