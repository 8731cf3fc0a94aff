import itertools
import math
import runpy
import sys
import tempfile
from pathlib import Path

from javot import ROOT
from javot.draw import Strip

PAIRS = (("S0", "S2"), ("S1", "S3"))


def diffusions(script):
    """{(net, kind): [(x1, y1, x2, y2), ...]} of every storage node that the layout script draws."""
    with tempfile.TemporaryDirectory() as folder:
        saved = sys.argv
        sys.argv = [str(script), str(Path(folder) / "cell.gds")]
        try:
            names = runpy.run_path(str(script))
        finally:
            sys.argv = saved
    found = {}
    for strip in (value for value in names.values() if isinstance(value, Strip)):
        for node in strip.nodes:
            if node.net and node.net.startswith("S"):
                found.setdefault((node.net, strip.kind), []).append((node.x1, strip.y1, node.x2, strip.y2))
    return found


def spacing(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    return math.hypot(dx, dy)


def main():
    found = diffusions(ROOT / "cells" / "jv_dice_1" / "jv_dice_1.py")
    least = math.inf
    for (one, other), kind in itertools.product(PAIRS, ("n", "p")):
        boxes = [(a, b) for a in found.get((one, kind), []) for b in found.get((other, kind), [])]
        if not boxes:
            raise SystemExit(f"no {kind} diffusion of {one} or {other} in the layout script")
        distance = min(spacing(a, b) for a, b in boxes)
        least = min(least, distance)
        print(f"{one}_{other}_{kind}_um = {distance:.3f}")
    print(f"least_um = {least:.3f}")

    # A node holding 1 collects charge on its n diffusion and one holding 0 on its p diffusion, so a pair at the
    # same level is never sensitive on n and p at once; their closest n to p distance is printed for the record.
    for one, other in PAIRS:
        boxes = [(a, b) for first, second in ((one, other), (other, one))
                 for a in found.get((first, "n"), []) for b in found.get((second, "p"), [])]
        print(f"{one}_{other}_n_to_p_um = {min(spacing(a, b) for a, b in boxes):.3f}")


if __name__ == "__main__":
    main()
