import csv
import math
from dataclasses import dataclass
from pathlib import Path

from trim.common import AMPLIFIERS, MAX_CODE, TrimError

COLUMNS = ["amplifier", "code", "sign", "bit3", "bit2", "bit1", "bit0", "residual_mv", "untrimmed_mv"]


@dataclass
class TableRow:
    amplifier: int
    code: int
    residual_mv: float
    untrimmed_mv: float


def code_bits(code) -> tuple[int, list[int]]:
    """Sign bit (TRIMn_4) and magnitude bits [b3, b2, b1, b0] (TRIMn_3..TRIMn_0)."""
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > MAX_CODE:
        raise TrimError(f"trim code must be an integer from -{MAX_CODE} to +{MAX_CODE}, got {code!r}")
    sign = 1 if code < 0 else 0
    magnitude = abs(code)
    return sign, [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


def write_table(path, results):
    amplifiers = sorted(result.amplifier for result in results)
    if amplifiers != list(range(AMPLIFIERS)):
        raise TrimError(f"trim table needs amplifiers 0 to {AMPLIFIERS - 1} once each, got {amplifiers}")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for result in sorted(results, key=lambda item: item.amplifier):
            sign, bits = code_bits(result.code)
            writer.writerow([
                result.amplifier,
                result.code,
                sign,
                *bits,
                f"{result.residual_mv:.4f}",
                f"{result.untrimmed_mv:.4f}",
            ])


def _integer(text, what, where):
    try:
        return int(text)
    except ValueError:
        raise TrimError(f"{where}: {what} is not an integer: {text!r}") from None


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TrimError(f"{where}: {what} is not a number: {text!r}")
    return value


def read_table(path) -> list[TableRow]:
    """Read a trim table back, refusing anything malformed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"cannot read trim table {path}: {error}") from error

    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != COLUMNS:
        raise TrimError(f"{path}: header must be {','.join(COLUMNS)}")

    rows = []
    for row in reader:
        where = f"{path} line {reader.line_num}"
        if not any(cell.strip() for cell in row):
            continue
        if len(row) != len(COLUMNS):
            raise TrimError(f"{where}: expected {len(COLUMNS)} columns, got {len(row)}")

        amplifier = _integer(row[0], "amplifier", where)
        code = _integer(row[1], "code", where)
        if abs(code) > MAX_CODE:
            raise TrimError(f"{where}: code {code} is outside -{MAX_CODE} to +{MAX_CODE}")
        sign, bits = code_bits(code)
        if row[2:7] != [str(bit) for bit in (sign, *bits)]:
            raise TrimError(f"{where}: sign and magnitude bits {','.join(row[2:7])} do not encode code {code}")
        residual = _number(row[7], "residual_mv", where)
        untrimmed = _number(row[8], "untrimmed_mv", where)
        rows.append(TableRow(amplifier, code, residual, untrimmed))

    amplifiers = sorted(row.amplifier for row in rows)
    if amplifiers != list(range(AMPLIFIERS)):
        raise TrimError(f"{path}: needs amplifiers 0 to {AMPLIFIERS - 1} once each, got {amplifiers}")
    return sorted(rows, key=lambda row: row.amplifier)
