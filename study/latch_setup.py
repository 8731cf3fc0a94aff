import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

from javot import ROOT, characterize, liberty, spice

MARGIN = 0.015                      # ns either side of the stated setup
EDGE = 3.0                          # ns, GATE's falling edge


def stated_setup(path, cell="jv_dice_1"):
    """Setup of rising D against falling GATE at the fastest slews of both, ns."""
    group = next(group for group in liberty.read(path).all("cell") if group.name == cell)
    pin = next(pin for pin in group.all("pin") if pin.name == "D")
    timing = next(timing for timing in pin.all("timing") if timing.get("timing_type") == "setup_falling")
    table = next(table for table in timing.groups if table.kind == "rise_constraint")
    slews, _, rows = liberty.values_of(table)
    return slews[0], rows[0][0]


def deck(corner, slew, setup):
    ramp = characterize.ramp(slew)
    lines = characterize.header(corner, ["jv_dice_1"], "jv_dice_1 setup cross-check")
    lines += [".param lead=1", "vs vdd 0 {vdd}",
              f"vg gate 0 pwl(0 {{vdd}} {EDGE - ramp / 2:.6g}n {{vdd}} {EDGE + ramp / 2:.6g}n 0)",
              f"vd d 0 pwl(0 0 {{{EDGE - ramp / 2:.6g}n - lead*1n}} 0 {{{EDGE + ramp / 2:.6g}n - lead*1n}} {{vdd}})",
              "x1 d gate 0 0 vdd vdd q jv_dice_1", "cq q 0 2f", ".control", "set num_threads=1"]
    for name, lead in (("plus", setup + MARGIN), ("minus", setup - MARGIN)):
        lines += [f"alterparam lead = {lead:.6g}", "reset", "tran 1p 8n", f"meas tran q_{name} find v(q) at=7.5n"]
    return lines + ["quit", ".endc", ".end"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/latch_setup.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--liberty", default=ROOT / "lib" / "javot__tt_025C_1v80.lib")
    options = parser.parse_args(argv)
    corner = characterize.corners()[options.corner]
    slew, setup = stated_setup(options.liberty)
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "setup.sp").write_text("\n".join(deck(corner, slew, setup)) + "\n")
        done = subprocess.run(["ngspice", "-b", "setup.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = spice.values(done.stdout)
    high = 0.5 * corner["vdd"]
    plus, minus = (characterize.need(found, f"q_{name}") > high for name in ("plus", "minus"))
    print(f"stated_setup_ns = {setup:.4g}")
    print(f"captured_at_plus = {int(plus)}")
    print(f"captured_at_minus = {int(minus)}")
    return 0 if plus and not minus else 1


if __name__ == "__main__":
    sys.exit(main())
