# -----------------------------------------------------------------------------
# counts.py  20 ms count files and the trim on counts
# -----------------------------------------------------------------------------
"""Count files, the one-point trim on 27 C counts, and their readout.

A count file holds one reading a line, as a tester or the counter's logic
bench writes it. A reading is six decimal integers separated by blanks:

    CODE  COUNT1  COUNT2  COUNT3  COUNT4  OVERFLOW

CODE is the trim code (0 to 127). COUNT1 to COUNT4 are four back-to-back
20 ms counts of tcount (COUNT[13:0], 0 to 16383) taken with START held high,
so SEN stays high and the phase of FOUT walks from window to window. OVERFLOW
is 1 when any of the four windows flagged OVERFLOW, else 0. The first line
may instead be a comment, starting with '#', that names the writer. Every
line ends in a newline, and there are no blank lines or later comments.
Readings may come in any order. A trim file holds each code at most once.

Example:

    # written by the tester
    58 3996 3997 3996 3996 0
    90 4541 4540 4541 4541 0
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tsens import readout, trim
from tsens.bench import BASE, NOMINAL, TARGET_HZ

WINDOWS      = 4
COUNT_LIMIT  = 2**14 - 1
CODE_LIMIT   = trim.CODES[-1]
FIELDS       = 1 + WINDOWS + 1

# Frequency of a sum of four 20 ms counts, 1 / 80 ms. The value is exact in
# binary, so equal distances of two sums from 16,000 stay an exact tie.
HZ_PER_SUM = 12.5

INTEGER = re.compile(r"-?[0-9]+")


class CountFileError(Exception):
    """A count file that cannot be read as a whole."""


@dataclass(frozen=True)
class Reading:
    code: int
    counts: tuple
    overflow: bool
    line: int

    @property
    def total(self):
        return sum(self.counts)


@dataclass(frozen=True)
class Trimmed:
    code: int
    total: int
    residual_pct: float
    stored: float
    in_range: bool


@dataclass(frozen=True)
class TrimStep:
    codes: tuple          # still to read, empty once the trim is decided
    result: Trimmed = None


class _Pending(Exception):
    def __init__(self, codes):
        super().__init__(codes)
        self.codes = codes


# -----------------------------------------------------------------------------
# Count files
# -----------------------------------------------------------------------------

def parse_line(text, number, where):
    fields = text.split()
    if len(fields) != FIELDS:
        raise CountFileError(f"{where}:{number}: {len(fields)} fields, a reading has {FIELDS}")
    for field in fields:
        if not INTEGER.fullmatch(field):
            raise CountFileError(f"{where}:{number}: '{field}' is not a decimal integer")
    code, *counts, overflow = (int(field) for field in fields)

    if not 0 <= code <= CODE_LIMIT:
        raise CountFileError(f"{where}:{number}: code {code} outside 0 to {CODE_LIMIT}")
    for count in counts:
        if count < 0:
            raise CountFileError(f"{where}:{number}: negative count {count}")
        if count > COUNT_LIMIT:
            raise CountFileError(f"{where}:{number}: count {count} above {COUNT_LIMIT}, "
                                 f"COUNT has 14 bits")
    if overflow not in (0, 1):
        raise CountFileError(f"{where}:{number}: OVERFLOW is {overflow}, not 0 or 1")
    return Reading(code, tuple(counts), bool(overflow), number)


def read_counts(path):
    """Every reading of a count file, in file order."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise CountFileError(f"{path}: no such count file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CountFileError(f"{path}: unreadable ({error})") from error
    if not text:
        raise CountFileError(f"{path}: empty")

    # A tester cut off mid-line can leave a last line that still parses,
    # so a missing final newline is refused on its own.
    lines = text.split("\n")
    if lines.pop():
        raise CountFileError(f"{path}: cut, the last line has no newline")

    readings = []
    for number, line in enumerate(lines, start=1):
        if number == 1 and line.startswith("#"):
            continue
        readings.append(parse_line(line, number, path))
    if not readings:
        raise CountFileError(f"{path}: no readings")
    return readings


# -----------------------------------------------------------------------------
# Trim at 27 C
# -----------------------------------------------------------------------------

def trim_counts(readings):
    """Next codes to read, or the trimmed code once they are all in.

    The search is trim.search() replayed on the readings so far. It stops at
    the first code that has no reading, so a tester reads those codes, adds
    them to the file and calls again. The decision is taken on the sum of the
    four counts, and an exact tie of the sums keeps the lower code.
    """
    by_code = {}
    for reading in readings:
        if reading.code in by_code:
            raise trim.TrimError(f"code {reading.code} read twice "
                                 f"(lines {by_code[reading.code].line} and {reading.line})")
        by_code[reading.code] = reading

    def measure(codes):
        for code in codes:
            reading = by_code.get(code)
            if reading is None:
                continue
            if reading.overflow:
                raise trim.TrimError(f"line {reading.line}: OVERFLOW at code {code}")
            if 0 in reading.counts:
                raise trim.TrimError(f"line {reading.line}: count 0 at code {code}, "
                                     f"no reference")

        missing = [code for code in codes if code not in by_code]
        if missing:
            raise _Pending(missing)
        return [by_code[code].total * HZ_PER_SUM for code in codes]

    try:
        result = trim.search(measure, BASE, NOMINAL, TARGET_HZ)
    except _Pending as pending:
        return TrimStep(tuple(pending.codes))

    chosen = by_code[result.code]
    return TrimStep((), Trimmed(result.code, chosen.total, result.residual_pct,
                                readout.stored_reading(chosen.counts), result.in_range))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run_trim(path):
    step = trim_counts(read_counts(path) if path else [])
    if step.codes:
        print("read", *step.codes)
        return 0

    result = step.result
    print(f"code         = {result.code}")
    print(f"total        = {result.total}")
    print(f"residual_pct = {result.residual_pct:.4f}")
    print(f"stored       = {result.stored:.2f}")
    print(f"in_range     = {int(result.in_range)}")
    if not result.in_range:
        print(f"trim failed: code {result.code} is the end of the range and "
              f"misses the target by {result.residual_pct:.3f} %", file=sys.stderr)
        return 1
    return 0


def run_read(path, stored, curve_file):
    curve = readout.load(curve_file)
    failed = False
    for reading in read_counts(path):
        try:
            temperatures = [readout.temperature_from_count(count, stored, reading.overflow,
                                                           readout.VALID_COUNTS, curve)
                            for count in reading.counts]
        except readout.ReadoutError as error:
            print(f"{path}:{reading.line}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{reading.code:3d}" + "".join(f"  {value:8.3f}" for value in temperatures))
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m tsens.counts",
        description="Trim and readout on 20 ms count files.",
        epilog="A tester runs 'trim FILE' after every reading, reads the codes that "
               "a 'read' line lists, appends them to FILE and runs it again until "
               "the code is printed. Without FILE, trim lists the first codes.")
    commands = parser.add_subparsers(dest="command", required=True)
    trimming = commands.add_parser("trim", help="codes still to read, or the trim result")
    trimming.add_argument("file", nargs="?", help="27 C counts taken so far")
    reading = commands.add_parser("read", help="temperature of every count in a file")
    reading.add_argument("file")
    reading.add_argument("--stored", type=float, required=True,
                         help="stored 27 C reading, the mean of four counts")
    reading.add_argument("--curve", default=str(readout.CURVE_FILE), help="master curve file")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "trim":
            return run_trim(arguments.file)
        return run_read(arguments.file, arguments.stored, arguments.curve)
    except (CountFileError, trim.TrimError, readout.ReadoutError) as error:
        print(f"{arguments.command} failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
