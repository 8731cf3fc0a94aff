import argparse
import sys
import tempfile
from pathlib import Path

from benches import ring, vmin
from javot import ROOT, characterize, spice
from javot.rules import library

PERIODS = 40                        # in each window
POINTS = 400                        # time points a period


def run(name, corner, supply, period, netlists, entries):
    """(lowest, highest volts over the last half, periods there, period ns) of the ring node in one batch run."""
    with tempfile.TemporaryDirectory() as folder:
        header = Path(folder) / "header.spice"
        header.write_text("\n".join(["* models", *characterize.models(corner), f".temp {corner['temp']}"]) + "\n")
        lines = vmin.circuit(name, header, netlists, entries)[:-1]
        stop = ring.ENABLE_AT + PERIODS * period
        lines += [".control", f"alterparam supply = {supply:.6g}", "reset", f"tran {period / POINTS:.6g}n {stop:.6g}n 0 {period / POINTS:.6g}n",
                  f"wrdata wave.txt v({name}_0)", "quit", ".endc", ".end"]
        (Path(folder) / "check.sp").write_text("\n".join(lines) + "\n")
        spice.batch(folder, "check.sp")
        times, volts = vmin.waveform(Path(folder) / "wave.txt")
    tail = [volt for time, volt in zip(times, volts) if time >= times[-1] / 2]
    swings, periods, measured = vmin.judge(times, volts, supply)
    return min(tail), max(tail), periods, measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.vmin_check")
    parser.add_argument("ring", choices=sorted(ring.RINGS))
    parser.add_argument("supply", type=float, help="V, the printed lowest supply")
    parser.add_argument("period", type=float, help="ns, a period at that supply, which sets the windows")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    corner = characterize.corners()[options.corner]
    entries = library()
    cells = sorted({stage.cell for stage in ring.RINGS[options.ring]} | {"jv_buf_2", "jv_inv_1"})
    netlists = [str(ROOT / "build" / "extracted" / f"{cell}.spice") for cell in cells]
    failed = False
    for supply in (options.supply, options.supply - 0.010):
        low, high, periods, measured = run(options.ring, corner, supply, options.period, netlists, entries)
        swings = low <= vmin.SWING[0] * supply and high >= vmin.SWING[1] * supply
        print(f"{options.ring} at {supply * 1e3:.1f} mV: {100 * low / supply:.1f}% to {100 * high / supply:.1f}% of the supply, "
              f"{periods} periods of {measured or 0:.1f} ns in the last half, {'swings' if swings else 'does not swing'}")
        failed |= swings != (supply == options.supply)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
