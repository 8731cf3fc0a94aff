import argparse
import dataclasses
import sys
from pathlib import Path

from . import spice
from .liberty import LibertyError
from .rules import RuleError


@dataclasses.dataclass(frozen=True)
class Stage:
    """A cell of a ring or chain, with the levels of the inputs that the structure does not drive."""
    cell: str
    side: tuple = ()                # ((pin, level), ...)


def command(prog, argv, deck_path, write_deck, figures, errors=()):
    """The two commands of a bench with a committed deck: `deck [OUT]` writes write_deck()'s text, and
    `post [--log LOG]` prints figures(text) of the run's log, by default run.log in $SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(prog=prog)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck", help="write the bench deck")
    write.add_argument("out", nargs="?", default=deck_path)
    post = commands.add_parser("post", help="figures from the run's log in $SIGNOFF_DIR")
    post.add_argument("--log", help="default: $SIGNOFF_DIR/run.log")
    options = parser.parse_args(argv)
    try:
        if options.command == "deck":
            Path(options.out).write_text(write_deck())
            return 0
        print("\n".join(figures(spice.run_log(options.log))))
    except (*errors, RuleError, LibertyError, spice.SpiceError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    return 0
