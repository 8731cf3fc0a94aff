import re
from pathlib import Path


class StorageError(Exception):
    pass


def nets(path, cell, names):
    """{name: net} for the labelled storage nets of cell in an extracted netlist, matched without case.

    A missing net fails: ngspice would make a floating node for it and any bench on it would measure nothing."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StorageError(f"{path}: {error}") from None
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise StorageError(f"{path}: no .subckt {cell}")
    found = {}
    for line in body[1].splitlines():
        if line.strip().startswith("*") or not line.strip():
            continue
        for word in line.split()[1:]:
            if "=" not in word:
                found.setdefault(word.lower(), word)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise StorageError(f"{path}: {cell} has no net {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def levels(entry, stored):
    """{storage net: 0 or 1} of a cell holding output level stored, from its cell-list entry."""
    storage = entry.get("storage")
    if not storage:
        raise StorageError(f"{entry['name']}: the cell list names no storage nets")
    return {net: (0 if stored else 1) if relation.startswith("!") else stored for net, relation in storage.items()}
