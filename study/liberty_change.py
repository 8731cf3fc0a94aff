import argparse
import math
import re
import sys
from pathlib import Path

from javot import characterize, liberty

HALVING = {"setup": 2 * characterize.BOUND / 2 ** characterize.HALVINGS,
           "pulse": characterize.PULSE_BOUND / 2 ** characterize.HALVINGS}  # ns
TOLERANCE = {                       # (share, absolute)
    "delay": (0.01, 1e-3),          # ns
    "transition": (0.01, 1e-3),     # ns
    "energy": (0.02, 2e-4),         # pJ
    "leakage": (0.01, 0.0),         # nW
    "capacitance": (0.01, 0.0),     # pF
    "index": (0.01, 0.0),
    "constraint": (0.0, HALVING["setup"]),
    "pulse": (0.0, HALVING["pulse"]),
}
SIGN_ONLY = 1e-5                    # pJ, energies below this carry only their sign
TABLE_KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition",
               "rise_power": "energy", "fall_power": "energy"}


class ChangeError(Exception):
    pass


# ENTRIES
def numbers(text):
    try:
        return [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]
    except ValueError:
        raise ChangeError(f"unreadable numbers {text[:40]!r}") from None


def scalar(group, key, where):
    try:
        return float(group.get(key))
    except (TypeError, ValueError):
        raise ChangeError(f"{where}: {key} is not a number") from None


def table(group, kind, where):
    """{name: (kind, value)} of a table group's indices and entries."""
    found = {}
    for axis in ("index_1", "index_2"):
        if group.get(axis):
            for at, value in enumerate(numbers(group.get(axis)[0][0])):
                found[f"{where}/{axis}[{at}]"] = ("index", value)
    if not group.get("values"):
        raise ChangeError(f"{where}: no values")
    for row, line in enumerate(group.get("values")[0]):
        for column, value in enumerate(numbers(line)):
            found[f"{where}[{row}][{column}]"] = (kind, value)
    return found


def entries(path):
    """{name: (kind, value)} of every figure of a Liberty file that characterisation writes."""
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise ChangeError(str(error)) from None
    found = {}
    for cell in library.all("cell"):
        if cell.get("cell_leakage_power") is not None:
            found[f"{cell.name}/leakage"] = ("leakage", scalar(cell, "cell_leakage_power", cell.name))
        for group in cell.all("leakage_power"):
            found[f"{cell.name}/leakage {group.get('when')}"] = ("leakage", scalar(group, "value", cell.name))
        for pin in cell.all("pin"):
            where = f"{cell.name}/{pin.name}"
            for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
                if pin.get(key) is not None:
                    found[f"{where}/{key}"] = ("index" if key == "max_capacitance" else "capacitance", scalar(pin, key, where))
            for timing in pin.all("timing"):
                arc = f"{where}/{timing.get('related_pin')} {timing.get('timing_type', 'combinational')} {timing.get('when', '')}".rstrip()
                for group in timing.groups:
                    if group.kind in TABLE_KINDS:
                        kind = TABLE_KINDS[group.kind]
                    elif timing.get("timing_type") == "min_pulse_width":
                        kind = "pulse"
                    else:
                        kind = "constraint"
                    found |= table(group, kind, f"{arc}/{group.kind}")
            for power in pin.all("internal_power"):
                arc = f"{where}/power {power.get('related_pin')} {power.get('when', '')}".rstrip()
                for group in power.groups:
                    found |= table(group, TABLE_KINDS.get(group.kind, "energy"), f"{arc}/{group.kind}")
    if not found:
        raise ChangeError(f"{path}: no characterised figure")
    return found


# COMPARISON
def excess(kind, old, new):
    """How far a change lies past its tolerance, as a multiple of it; above 1 is a miss."""
    if kind == "energy" and abs(old) < SIGN_ONLY:
        return 0.0 if old * new >= 0 else math.inf
    share, absolute = TOLERANCE[kind]
    allowed = max(share * abs(old), absolute)
    if allowed == 0:
        return 0.0 if new == old else math.inf
    return abs(new - old) / allowed


def compare(committed, built):
    """{kind: (worst excess, name, old, new)} over every entry; fails when the two files hold different entries."""
    old, new = entries(committed), entries(built)
    if missing := sorted(set(old) ^ set(new)):
        raise ChangeError(f"{missing[0]} is in one file and not the other ({len(missing)} such entries)")
    worst = {}
    for name, (kind, value) in old.items():
        if new[name][0] != kind:
            raise ChangeError(f"{name}: {kind} in one file and {new[name][0]} in the other")
        found = (excess(kind, value, new[name][1]), name, value, new[name][1])
        if kind not in worst or found[0] > worst[kind][0]:
            worst[kind] = found
    return worst


def report(worst):
    lines = []
    for kind in sorted(worst):
        ratio, name, old, new = worst[kind]
        share = f"{100 * (new - old) / old:+.3g}%" if old else "from zero"
        verdict = "within" if ratio <= 1 else "PAST"
        lines.append(f"{kind:11s} {verdict} tolerance ({ratio:.3g} of it): {name} {old:.6g} to {new:.6g} ({share})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.liberty_change")
    parser.add_argument("committed", type=Path)
    parser.add_argument("built", type=Path)
    options = parser.parse_args(argv)
    try:
        worst = compare(options.committed, options.built)
    except ChangeError as error:
        print(f"study.liberty_change: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(worst)))
    return 0 if all(ratio <= 1 for ratio, *_ in worst.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
