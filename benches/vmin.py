import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

from benches import ring
from javot import ROOT, spice
from javot.rules import RuleError, library

FLOOR = 0.1                         # V, checked to be dead before the search
HALVINGS = 8                        # (1.8 - 0.1) / 2^8 is 6.6 mV, under the 10 mV asked for
PERIODS = 20                        # that each run's window holds at its own supply
POINTS = 100                        # time points a period, at the longest step
RETRIES = 8                         # longer windows for a ring that moved slower than its estimate
SWING = (0.1, 0.9)                  # of the supply, reached by the extremes over the last half of a run
SETTLED = 0.02                      # of the supply, from the operating point: a ring node that stays nearer has stopped
NETLISTS = ROOT / "build" / "extracted"


class VminError(Exception):
    pass


# ONE RING
def circuit(name, header, netlists, entries):
    """Circuit of one ring with its supply as the parameter supply."""
    stages = ring.RINGS[name]
    cells = {stage.cell for stage in stages} | {"jv_buf_2", "jv_inv_1"}
    ports = {cell: ring.order(cell) for cell in cells}
    lines = [f"* {name} ring over its supply", f'.include "{header}"', *(f'.include "{path}"' for path in netlists),
             ".option klu", ".param supply=1.8", "vsupply vdd 0 {supply}",
             f"venable en 0 pwl(0 0 {ring.ENABLE_AT}n 0 {ring.ENABLE_AT + ring.EDGE:.4g}n {{supply}})"]
    if any(level == 0 for stage in stages for _, level in stage.side):
        lines.append(ring.instance("enable_b", "jv_inv_1", ports["jv_inv_1"], entries["jv_inv_1"], "en", "en_b", ()))
    return lines + ring.ring_lines(name, ports, entries) + [".end"]


class Session:
    """One ngspice process in pipe mode for one ring, which reads the models once and runs each supply in turn."""

    MARKER = "javot_step_done"

    def __init__(self, name, folder, lines):
        self.name, self.folder = name, Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        (self.folder / f"{name}.cir").write_text("\n".join(lines) + "\n")
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.command(f"source {name}.cir")

    def command(self, *lines):
        """Send control lines and return what ngspice printed for them; fails on an error or a closed process."""
        try:
            self.process.stdin.write("\n".join(lines + (f"echo {self.MARKER}",)) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise VminError(f"ngspice for ring {self.name} has stopped; see {self.log.name}") from None
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise VminError(f"ngspice for ring {self.name} has stopped; see {self.log.name}")
            self.log.write(line)
            if line.strip() == self.MARKER:
                break
            printed.append(line)
        try:
            spice.values("".join(printed))
        except spice.SpiceError as error:
            raise VminError(f"ring {self.name}: {error}") from None
        return printed

    def __call__(self, supply, stop, step):
        """(times ns, volts) of the ring node over a run."""
        # The ring node that the buffer taps is judged, not the buffered output, because the buffer
        # restores a full swing from a ring that no longer makes one.
        path = self.folder / f"{self.name}_wave.txt"
        path.unlink(missing_ok=True)
        self.command(f"alterparam supply = {supply:.6g}", "reset", f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
                     f"wrdata {path.name} v({self.name}_0)", "destroy all")
        return waveform(path)

    def equilibrium(self, supply):
        """V of the ring node at the operating point with the enable high."""
        printed = self.command(f"alterparam supply = {supply:.6g}", "reset", f"alter @venable[pwl] = [ 0 {supply:.6g} 1 {supply:.6g} ]",
                               "op", f"print v({self.name}_0)", "destroy all")
        found = spice.values("".join(printed))
        if f"v({self.name}_0)" not in found:
            raise VminError(f"ring {self.name}: no operating point at {supply:.4f} V")
        return found[f"v({self.name}_0)"]

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.process.wait(timeout=60)
        self.process.stdout.close()
        self.log.close()


def waveform(path):
    """(times ns, volts) of a wrdata file."""
    times, volts = [], []
    try:
        text = Path(path).read_text()
    except OSError:
        raise VminError(f"{path}: no waveform") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2:
            raise VminError(f"{path}: unreadable line {line[:60]!r}")
        try:
            times.append(float(words[0]) * 1e9)
            volts.append(float(words[1]))
        except ValueError:
            raise VminError(f"{path}: unreadable line {line[:60]!r}") from None
    if len(times) < 10:
        raise VminError(f"{path}: {len(times)} time points")
    return times, volts


def judge(times, volts, supply):
    """(swings, periods in the last half, mean period ns or None) of the ring node.

    Swing is taken from the extremes over the last half of the run. A period runs from one rise to the
    next, a rise being a pass over 60% of the node's own range there after it was under 40%, so that an
    oscillation of any size is counted and a slow edge that wanders about its middle counts once."""
    half = times[-1] / 2
    tail = [(time, volt) for time, volt in zip(times, volts) if time >= half]
    low, high = min(volt for _, volt in tail), max(volt for _, volt in tail)
    swings = low <= SWING[0] * supply and high >= SWING[1] * supply
    rises, armed = [], False
    for time, volt in tail:
        if volt < low + 0.4 * (high - low):
            armed = True
        elif volt > low + 0.6 * (high - low) and armed:
            rises.append(time)
            armed = False
    if len(rises) < 2:
        return swings, 0, None
    return swings, len(rises) - 1, (rises[-1] - rises[0]) / (len(rises) - 1)


def settled(times, volts, supply, equilibrium):
    """Whether the ring node stays within SETTLED of the supply from its operating point over the last half.

    A ring that has stopped sits there; a slow ring that still moves sits near a rail between its edges."""
    half = times[-1] / 2
    return max(abs(volt - equilibrium) for time, volt in zip(times, volts) if time >= half) < SETTLED * supply


def estimate(swung, supply):
    """ns of the period expected at supply, extrapolated from the lowest supplies that swung."""
    if not swung:
        raise VminError("no supply has swung yet")
    lowest = sorted(swung)
    if len(lowest) == 1:
        start, period = lowest[0], swung[lowest[0]]
        return period * (start / supply) ** 2
    first, second = lowest[0], lowest[1]
    slope = (math.log(swung[second]) - math.log(swung[first])) / (second - first)
    return swung[first] * math.exp(slope * (supply - first)) if slope < 0 else swung[first]


# SEARCH
class Search:
    def __init__(self, name, simulate, equilibrium):
        self.name, self.simulate, self.equilibrium = name, simulate, equilibrium
        self.swung, self.runs = {}, 0

    def swings(self, supply, period):
        """Whether the ring swings at supply. The window holds PERIODS periods of the estimate. While the node
        moves with fewer than half of them in the last half, the run is repeated with a window for the period
        it showed, or eight times as long where it showed none. A ring that shows no period and sits at its
        operating point is dead; the operating point is only taken then, because a lively ring's can take
        minutes to solve."""
        for _ in range(RETRIES + 1):
            self.runs += 1
            times, volts = self.simulate(supply, ring.ENABLE_AT + PERIODS * period, period / POINTS)
            swings, periods, measured = judge(times, volts, supply)
            if periods >= PERIODS / 2:
                if swings:
                    self.swung[supply] = measured
                return swings
            if not periods and settled(times, volts, supply, self.equilibrium(supply)):
                return False
            period = max(2 * measured, 2 * period) if measured else 8 * period
        raise VminError(f"ring {self.name} still moves at {supply:.4f} V, but slower than {RETRIES} longer windows hold")

    def run(self, top, first_period):
        """(mV of the lowest supply that swings, mV of the highest that does not), between a swinging top and a dead floor."""
        if not self.swings(top, first_period):
            raise VminError(f"ring {self.name} does not swing at {top:.4f} V")
        if self.swings(FLOOR, estimate(self.swung, FLOOR)):
            raise VminError(f"ring {self.name} still swings at the floor, {FLOOR:.4f} V")
        high, low = top, FLOOR
        for _ in range(HALVINGS):
            middle = (high + low) / 2
            if self.swings(middle, estimate(self.swung, middle)):
                high = middle
            else:
                low = middle
        return high * 1e3, low * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.vmin")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        header, netlist, vdd = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
        if not (folder.name and header and netlist and vdd):
            raise VminError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
        entries = library()
        cells = sorted({stage.cell for stages in ring.RINGS.values() for stage in stages} | {"jv_buf_2"})
        try:
            netlists = spice.netlists(netlist, cells, NETLISTS)
        except spice.SpiceError as error:
            raise VminError(str(error)) from None
        for name in ring.RINGS:
            session = Session(name, folder / name, circuit(name, header, netlists, entries))
            try:
                search = Search(name, session, session.equilibrium)
                swinging, dead = search.run(float(vdd), 0.2 * len(ring.RINGS[name]))
            finally:
                session.close()
            print(f"{name}_mv = {swinging:.1f}")
            print(f"{name}_dead_mv = {dead:.1f}")
            print(f"{name}_runs = {search.runs}")
    except (VminError, ring.RingError, RuleError) as error:
        print(f"benches.vmin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
