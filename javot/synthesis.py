import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from . import ROOT, liberty
from .rules import RuleError, library

TYPICAL = ROOT / "lib" / "javot__tt_025C_1v80.lib"
DESIGN = ROOT / "tests" / "cases" / "synth_vote.v"
WORK = ROOT / "build" / "synth"
PROVED = "SAT proof finished - no model found: SUCCESS!"

# abc's default Liberty mapper (&nf) stops on a library that has no buffer, so the classic mapper runs.
MAPPING = "+strash;ifraig;scorr;dc2;strash;dch,-f;map;topo"


class SynthesisError(Exception):
    pass


def yosys(commands, folder, name):
    """Run the commands as one Yosys script in folder; the text of its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script, log = folder / f"{name}.ys", folder / f"{name}.log"
    script.write_text("\n".join(commands) + "\n")
    log.unlink(missing_ok=True)
    # abc hangs when TMPDIR is a long path, so it gets a short folder under /tmp, removed afterwards
    # together with the scratch folders that Yosys leaves there.
    with tempfile.TemporaryDirectory(prefix="javot-", dir="/tmp") as scratch:
        environment = dict(os.environ, TMPDIR=scratch)
        try:
            done = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], capture_output=True, text=True,
                                  env=environment, timeout=600)
        except FileNotFoundError:
            raise SynthesisError("yosys is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise SynthesisError(f"yosys did not finish {script.name} within 10 minutes") from None
    text = log.read_text() if log.is_file() else ""
    if done.returncode:
        errors = [line.strip() for line in (done.stderr + done.stdout + text).splitlines() if "ERROR" in line]
        raise SynthesisError(f"{script.name}: " + (errors[0] if errors else f"yosys exited with {done.returncode}"))
    return text


def need(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise SynthesisError(f"{path}: no such file")


def models():
    """The Verilog model of every drawn logic cell."""
    try:
        entries = library()
    except RuleError as error:
        raise SynthesisError(str(error)) from None
    return [ROOT / "cells" / name / f"{name}.v" for name, entry in entries.items() if entry.get("drawn") and entry["kind"] == "logic"]


# MAPPING
def synthesize(design, top, library_file, netlist, folder=WORK):
    """Map design onto the library's cells and write netlist; {cell: count} of the netlist."""
    need(design, library_file)
    try:
        names = {cell.name for cell in liberty.read(library_file).all("cell")}
    except liberty.LibertyError as error:
        raise SynthesisError(str(error)) from None
    statistics = Path(folder) / "cells.json"
    statistics.unlink(missing_ok=True)
    yosys([f"read_verilog -sv {design}", f"synth -top {top} -flatten", f"read_liberty -lib {library_file}",
           f"abc -liberty {library_file} -script {MAPPING}", "opt_clean -purge", "select -assert-none t:$*",
           f"tee -q -o {statistics} stat -json", f"write_verilog -noattr {netlist}"], folder, "synthesize")
    try:
        used = json.loads(statistics.read_text())["modules"][f"\\{top}"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError):
        raise SynthesisError(f"{statistics}: no cell count for {top}") from None
    if not used:
        raise SynthesisError(f"{top} maps onto no cell")
    if strangers := sorted(set(used) - names):
        raise SynthesisError(f"{top} holds {', '.join(strangers)}, which {Path(library_file).name} does not define")
    return used


# EQUIVALENCE
def proved(text):
    """Raise unless the log holds a finished SAT proof with no counterexample."""
    if PROVED not in text:
        raise SynthesisError("the miter's SAT proof did not finish with success")


def prove(design, top, netlist, cells, folder=WORK):
    """Prove netlist, with the cells' Verilog models, equivalent to design by a miter and SAT."""
    need(design, netlist, *cells)
    text = yosys([f"read_verilog -sv {design}", f"prep -flatten -top {top}", f"rename {top} gold", "design -stash gold",
                  *(f"read_verilog {model}" for model in cells), f"read_verilog {netlist}", f"prep -flatten -top {top}",
                  f"rename {top} gate", "design -stash gate",
                  "design -copy-from gold -as gold gold", "design -copy-from gate -as gate gate",
                  "miter -equiv -flatten -make_assert gold gate miter", "hierarchy -top miter",
                  "sat -verify -prove-asserts -show-ports miter"], folder, "prove")
    proved(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="javot.synthesis")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--top", default="vote")
    parser.add_argument("--liberty", default=TYPICAL)
    parser.add_argument("--work", default=WORK)
    options = parser.parse_args(argv)
    netlist = Path(options.work) / f"{options.top}.v"
    try:
        used = synthesize(options.design, options.top, options.liberty, netlist, options.work)
        prove(options.design, options.top, netlist, models(), options.work)
    except SynthesisError as error:
        print(f"javot.synthesis: {error}", file=sys.stderr)
        return 1
    cells = ", ".join(f"{count} {cell}" for cell, count in sorted(used.items()))
    print(f"javot.synthesis: {options.top} mapped onto {Path(options.liberty).name} ({cells}) and proved equivalent to its RTL")
    return 0


if __name__ == "__main__":
    sys.exit(main())
