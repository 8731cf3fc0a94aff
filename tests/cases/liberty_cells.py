"""Synthetic characterisation results of cells from the cell list, for the Liberty and Verilog tests."""

from javot import liberty, logic, rules

SLEWS = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
LOADS = [0.002 * 2 ** point for point in range(7)]
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}
RULES = {"row": {"site_width": 0.46, "height": 2.38}}
NAME = "javot__tt_025C_1v80"

# larger value last on even pins and first on odd ones
RISE_CAPACITANCE = [0.0021, 0.0026]
FALL_CAPACITANCE = [0.0030, 0.0024]


def rising(kind, index, slew, load):
    """Rises with slew and load; each kind and arc has its own level, so a swapped table shows."""
    return 0.02 + 0.01 * liberty.TABLES.index(kind) + 0.005 * index + 0.3 * slew + 2.0 * load


def result(entry, value=rising):
    """A result as characterize.collect gives it, with value(kind, arc index, slew, load) in every table."""
    arcs = {}
    for index, arc in enumerate(logic.arcs(entry)):
        arcs[arc] = {kind: [[value(kind, index, slew, load) for load in LOADS] for slew in SLEWS] for kind in liberty.TABLES}
    capacitance = {}
    for number, pin in enumerate(entry["inputs"]):
        order = 1 if number % 2 == 0 else -1
        capacitance[pin] = {"rise_capacitance": RISE_CAPACITANCE[::order], "fall_capacitance": FALL_CAPACITANCE[::order]}
    leakage = {state: 0.1 * (index + 1) for index, state in enumerate(logic.states(entry))}

    # a cell with constant outputs gets no load axis from the characteriser
    loads = list(LOADS) if arcs else []
    return {"entry": entry, "slews": list(SLEWS), "loads": loads, "arcs": arcs, "capacitance": capacitance, "leakage": leakage}


def write(path, names, value=rising):
    """Liberty of the named cells of cells/library.toml; returns the results written."""
    entries = rules.library()

    # a cell that is not drawn yet has no width in the list
    results = {name: result({"sites": 5} | entries[name], value) for name in names}
    path.write_text(liberty.library(NAME, CORNER, results, [], RULES))
    return results
