import argparse
import importlib
import sys
from pathlib import Path

from trim.common import TrimError
from trim.comparator import NgspiceComparator
from trim.search import find_codes
from trim.table import write_table


def _load_builder(spec):
    module_name, _, function_name = spec.partition(":")
    if not module_name or not function_name:
        raise TrimError(f"deck builder must be given as MODULE:FUNCTION, got {spec!r}")
    try:
        module = importlib.import_module(module_name)
    except ImportError as error:
        raise TrimError(f"cannot import {module_name}: {error}") from error
    builder = getattr(module, function_name, None)
    if not callable(builder):
        raise TrimError(f"{module_name} has no function {function_name}")
    return builder


def main(argv=None, build_deck=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m trim",
        description="Find the trim code of each bhatrimsense sense amplifier at 25 C and 0.6 V "
        "and write the trim table.",
    )
    parser.add_argument("--deck", metavar="MODULE:FUNCTION",
                        help="deck builder, called as FUNCTION(diffs_mv, codes) and returning the deck text")
    parser.add_argument("--workdir", default="trim_run", help="folder for the comparison decks and logs (default %(default)s)")
    parser.add_argument("--table", help="trim table to write (default WORKDIR/trim.csv)")
    parser.add_argument("--step-mv", type=float, default=3.0,
                        help="offset removed per code unit, negative if the trim acts the other way (default %(default)s)")
    parser.add_argument("--range-mv", type=float, default=40.0, help="untrimmed search range +/- (default %(default)s)")
    parser.add_argument("--bracket-mv", type=float, default=20.0,
                        help="first untrimmed bracket +/-, the whole range only where a flip lies outside (default %(default)s)")
    parser.add_argument("--coarse-steps", type=int, default=6, help="bisection steps over the first bracket (default %(default)s)")
    parser.add_argument("--fine-steps", type=int, default=4, help="bisection steps for each residual (default %(default)s)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable (default %(default)s)")
    args = parser.parse_args(argv)

    try:
        if build_deck is None:
            if not args.deck:
                parser.error("--deck is required")
            build_deck = _load_builder(args.deck)
        comparator = NgspiceComparator(build_deck, args.workdir, (args.ngspice,))
        table = Path(args.table) if args.table else Path(args.workdir) / "trim.csv"
        results = find_codes(comparator, args.step_mv, args.range_mv, args.coarse_steps, args.fine_steps,
                             args.bracket_mv)
        table.parent.mkdir(parents=True, exist_ok=True)
        write_table(table, results)
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    # REPORT
    print("amplifier  untrimmed_mv  code  residual_mv  step_mv")
    for result in results:
        step = "-" if result.step_mv is None else f"{result.step_mv:.3f}"
        print(f"{result.amplifier:9d}  {result.untrimmed_mv:+12.3f}  {result.code:+4d}  {result.residual_mv:+11.3f}  {step:>7}")
    print(f"comparisons: {comparator.comparisons}")
    print(f"table: {table}")
    return 0
