import math
import os
import re
import subprocess
from pathlib import Path

_VALUE = re.compile(r"^\s*([a-z_][\w()]*)\s*=\s*(\S+)")
_FAILED = re.compile(r"failed|error|aborted|too small|too many|singular|no convergence|not found", re.I)


POWER_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")


class SpiceError(Exception):
    pass


def instance(name, subckt, ports, nets, supply="vdd"):
    """An instance line of subckt: supply on its power and body ports, ground on the others, and each
    other port on its net in nets."""
    words = []
    for port in ports:
        if port in POWER_PORTS:
            words.append(supply)
        elif port in GROUND_PORTS:
            words.append("0")
        elif port in nets:
            words.append(nets[port])
        else:
            raise SpiceError(f"{subckt}: port {port} is no pin, supply or body")
    return f"x{name} {' '.join(words)} {subckt}"


def ports(path, name):
    """The port list of .subckt name in a netlist."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise SpiceError(f"{path}: no extracted netlist; run signoff extract first") from None
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SpiceError(f"{path}: no .subckt {name}")
    return match[1].split()


def values(text):
    """{name: value} of the 'name = number' lines of an ngspice log; fails on any failed measure or error.

    A value that is no number is kept as nan, so that a caller that needs it fails by name."""
    bad = [line.strip() for line in text.splitlines() if _FAILED.search(line) and "warning" not in line.lower()]
    if bad:
        raise SpiceError(f"ngspice: {bad[0][:160]}" + (f" and {len(bad) - 1} more" if len(bad) > 1 else ""))
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line.lower())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
    return found


def run_log(path=None):
    """Text of a bench run's log: path, or run.log in $SIGNOFF_DIR, where signoff's post scripts find it."""
    log = Path(path) if path else Path(os.environ.get("SIGNOFF_DIR", "")) / "run.log"
    try:
        return log.read_text()
    except OSError:
        raise SpiceError(f"{log}: no run log") from None


def need(found, name):
    """A value that ngspice printed, failing where it printed none or no number."""
    value = found.get(name)
    if value is None or not math.isfinite(value):
        raise SpiceError(f"the run printed no {name}")
    return value


def netlists(given, cells, folder):
    """The netlist that signoff gives, and from folder the extracted netlist of each cell that it lacks."""
    found, paths = {}, []
    for path in [Path(given)] + [Path(folder) / f"{cell}.spice" for cell in cells]:
        if paths and path.stem in found:
            continue
        try:
            text = path.read_text()
        except OSError:
            raise SpiceError(f"{path}: no netlist") from None
        for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I):
            found.setdefault(name, path)
        paths.append(path)
    if missing := [cell for cell in cells if cell not in found]:
        raise SpiceError(f"no subcircuit {missing[0]} in {', '.join(str(path) for path in paths)}")
    return [str(path) for path in paths]


def schematic_ports(name, root):
    """The port order of a cell's hand-written schematic, root/cells/NAME/NAME.cdl."""
    path = Path(root) / "cells" / name / f"{name}.cdl"
    if not path.is_file():
        raise SpiceError(f"{path}: no schematic")
    return ports(path, name)


def batch(folder, deck, timeout=None):
    """Output of one ngspice batch run of deck in folder, in hsa mode on one thread; fails on a missing
    ngspice, a time-out or a non-zero exit. The whole output is also written to the deck's .log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {deck} within {timeout} s") from None
    log = folder / Path(deck).with_suffix(".log").name
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck}: {done.stderr[-300:]}; see {log}")
    return done.stdout
