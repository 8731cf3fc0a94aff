import tomllib
from pathlib import Path

from . import ROOT

RULES = ROOT / "tech" / "rules.toml"
LIBRARY = ROOT / "cells" / "library.toml"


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
