import os
import tomllib

from . import ROOT

RULES = ROOT / "tech" / "rules.toml"
LIBRARY = ROOT / "cells" / "library.toml"
CORNERS = ROOT / "signoff" / "javot.limits.toml"


class RuleError(Exception):
    pass


def _read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise RuleError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None


def load(path=RULES):
    rules = _read(path)
    for section in ("row", "tracks", "rails", "device", "budget", "layers", "profile"):
        if section not in rules:
            raise RuleError(f"{path}: no [{section}] section")
    row = rules["row"]
    if abs(row["tracks"] * row["track_pitch"] - row["height"]) > 1e-9:
        raise RuleError(f"{path}: height {row['height']} is not {row['tracks']} tracks of {row['track_pitch']}")
    return rules


def library(path=LIBRARY):
    cells = _read(path).get("cell")
    if not cells or not isinstance(cells, list):
        raise RuleError(f"{path}: no [[cell]] entries")
    for index, cell in enumerate(cells):
        if not isinstance(cell, dict) or not all(key in cell for key in ("name", "kind", "inputs", "outputs")):
            raise RuleError(f"{path}: cell entry {index + 1} lacks name, kind, inputs or outputs")
    return {cell["name"]: cell for cell in cells}


# CORNERS
def corners(path=CORNERS):
    """{name: corner} of the locked limits."""
    found = {}
    for index, corner in enumerate(_read(path).get("corner", [])):
        if not isinstance(corner, dict) or "name" not in corner:
            raise RuleError(f"{path}: corner {index + 1} has no name")
        found[corner["name"]] = corner
    if not found:
        raise RuleError(f"{path}: no [[corner]]")
    return found


def library_name(corner):
    temperature = f"{round(corner['temp']):03d}C".replace("-", "n")
    volts = f"{corner['vdd']:.2f}".replace(".", "v")
    return f"javot__{corner['process']}_{temperature}_{volts}"


def corner_liberty():
    """The committed Liberty of the corner that signoff runs a bench at ($SIGNOFF_CORNER)."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise RuleError("SIGNOFF_CORNER is not set")
    corner = corners().get(name)
    if corner is None or not corner.get("lib"):
        raise RuleError(f"corner {name} has no Liberty in {CORNERS.name}")
    return ROOT / corner["lib"][0]
