"""Production trim of the bhatrimsense sense amplifiers."""

from trim.cli import main
from trim.common import AMPLIFIERS, MAX_CODE, TrimError
from trim.comparator import NgspiceComparator
from trim.session import CycleSession, NgspicePipe
from trim.log import Undecided, parse_cycle, parse_decisions
from trim.search import AmplifierTrim, OutOfRange, bisect, find_codes, pick_code
from trim.table import TableRow, code_bits, read_table, write_table

__all__ = [
    "AMPLIFIERS",
    "MAX_CODE",
    "AmplifierTrim",
    "CycleSession",
    "NgspiceComparator",
    "NgspicePipe",
    "OutOfRange",
    "TableRow",
    "TrimError",
    "Undecided",
    "bisect",
    "code_bits",
    "find_codes",
    "main",
    "parse_cycle",
    "parse_decisions",
    "pick_code",
    "read_table",
    "write_table",
]
