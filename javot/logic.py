"""Cell functions in Liberty syntax, and the timing arcs they give."""

import dataclasses
import itertools
import re


class FunctionError(Exception):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


def evaluate(function, values):
    """The value (0 or 1) of a Liberty function such as '!(A & B)' for the pin values given."""
    words = []
    for name, constant, other in _TOKEN.findall(function):
        if name:
            if name not in values:
                raise FunctionError(f"{function!r} names {name}, which is not a pin")
            words.append(str(int(bool(values[name]))))
        elif constant:
            words.append(constant)
        elif other in "!()&|^*+'":
            words.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ", "^": " != "}.get(other, other))
        elif other.strip():
            raise FunctionError(f"{function!r}: unexpected {other!r}")
    try:
        return int(bool(eval(" ".join(words), {"__builtins__": {}})))
    except (SyntaxError, TypeError):
        raise FunctionError(f"{function!r} is not a Liberty function") from None


@dataclasses.dataclass(frozen=True)
class Arc:
    related: str                    # the input that switches
    output: str
    sense: str                      # positive_unate or negative_unate
    side: tuple                     # ((pin, level), ...) of the other inputs

    @property
    def when(self):
        return condition(self.side)


def condition(levels):
    """A Liberty condition such as 'A&!B' for ((pin, level), ...)."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)


def arcs(entry):
    """Every (input, output, side state) in which the output follows the input, with its sense."""
    found = []
    for output, function in entry.get("function", {}).items():
        for related in entry["inputs"]:
            others = [pin for pin in entry["inputs"] if pin != related]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = evaluate(function, side | {related: 0}), evaluate(function, side | {related: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    found.append(Arc(related, output, sense, tuple(side.items())))
    return found


def states(entry):
    """Every input state, as a tuple of (pin, level)."""
    return [tuple(zip(entry["inputs"], levels)) for levels in itertools.product((0, 1), repeat=len(entry["inputs"]))]
