# -----------------------------------------------------------------------------
# make_counts.py  writes the count-file test cases beside it
# -----------------------------------------------------------------------------
"""Generator of the count files in tests/cases/counts.

Run as python3 tests/cases/counts/make_counts.py. The files are committed
with this script, and each names it in its comment line. The readings come
from a synthetic period law and a model of tcount, whose phase is carried
from window to window (START held high) or repeats at every window (SEN
dropped after every window).
"""

import math
from pathlib import Path

HERE = Path(__file__).parent
BASE = 167
WINDOW_S = 0.020
TARGET_HZ = 200e3
CODES = range(128)
DEAD_TIME = 140e-9
WRITER = "# written by make_counts.py, synthetic"


# -----------------------------------------------------------------------------
# Period laws
# -----------------------------------------------------------------------------

def period_law(a, dead_time=DEAD_TIME):
    """Frequency against code for T = a / (BASE + code) + dead_time."""
    def frequency(code):
        return 1.0 / (a / (BASE + code) + dead_time)
    return frequency


def law_through(code, f_hz, dead_time=DEAD_TIME):
    """The period law that gives f_hz at code."""
    return period_law((1.0 / f_hz - dead_time) * (BASE + code), dead_time)


def geometric_law(code, f_hz, step):
    """A law with one relative step a code, f_hz at code."""
    def frequency(other):
        return f_hz * step ** (other - code)
    return frequency


# right code 61, 0.08 % above the target, so the upper code of its bracket
UPPER = law_through(61, TARGET_HZ * 1.0008)

# right code 60, 0.08 % below the target, so the lower code of its bracket
LOWER = law_through(60, TARGET_HZ * 0.9992)

# A step of 0.6 % with code 60 at -0.324 % and code 61 at +0.276 %.
TIE = geometric_law(61, TARGET_HZ * 1.00276, 1.00276 / 0.99676)

# Codes 60 and 61 exactly 20 counts of a sum either side of 16,000.
EXACT = geometric_law(60, 199750.0, 200250.0 / 199750.0)
EXACT_LINES = {60: (3995, 3996, 3994, 3995), 61: (4005, 4004, 4006, 4005)}


# -----------------------------------------------------------------------------
# Counter model
# -----------------------------------------------------------------------------

def counter(f_hz, phase=0.0, locked=False, windows=4, window=WINDOW_S):
    """Counts of tcount over windows of FOUT at f_hz.

    phase is the fraction of a period from the first window's opening to
    the first FOUT edge. Back to back, window j counts the edges in
    [j W, (j + 1) W). Locked, every window starts at the same phase.
    """
    cycles = f_hz * window
    if locked:
        return [math.ceil(cycles - phase)] * windows
    return [math.ceil((j + 1) * cycles - phase) - math.ceil(j * cycles - phase)
            for j in range(windows)]


def restart_phase(code):
    """A phase that differs from reading to reading."""
    return (0.618034 * code + 0.1) % 1.0


def line(code, counts, overflow=0):
    return f"{code} " + " ".join(str(count) for count in counts) + f" {overflow}\n"


def law_lines(law, locked=False, phase=None, codes=CODES):
    lines = []
    for code in codes:
        at = restart_phase(code) if phase is None else phase
        lines.append(line(code, counter(law(code), at, locked)))
    return lines


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def write(name, lines, comment=True):
    text = (WRITER + f", {name}\n" if comment else "") + "".join(lines)
    (HERE / name).write_text(text)


def main():
    # trims of known answer, every code read, in both orders
    for name, law in (("upper", UPPER), ("lower", LOWER)):
        lines = law_lines(law)
        write(f"{name}.txt", lines)
        write(f"{name}_reversed.txt", lines[::-1])

    # phase walking against phase locked at 0.02 of a period
    write("tie_walking.txt", law_lines(TIE))
    write("tie_locked.txt", law_lines(TIE, locked=True, phase=0.02))

    # an exact tie of the sums, in both orders
    lines = [line(code, EXACT_LINES[code]) if code in EXACT_LINES else text
             for code, text in zip(CODES, law_lines(EXACT))]
    write("tie_exact.txt", lines)
    write("tie_exact_reversed.txt", lines[::-1])

    # files that must be refused
    good = law_lines(UPPER, codes=(58, 90, 60))
    write("empty.txt", [], comment=False)
    write("comment_only.txt", [])
    write("short_line.txt", [good[0], "90 4541 4540 4541 0\n", good[2]])
    write("blank_line.txt", [good[0], "\n", good[1]])
    write("cut_last.txt", [good[0], good[1], good[2][:9]])
    write("cut_last_whole.txt", [good[0], good[1], good[2].rstrip("\n")])
    write("garbled.txt", [good[0], good[1].replace("4", "A", 1), good[2]])
    write("fraction.txt", [good[0], "90 4541.5 4540 4541 4541 0\n"])
    write("negative.txt", [good[0], "90 4541 -4540 4541 4541 0\n"])
    write("wide_count.txt", [good[0], "90 4541 16384 4541 4541 0\n"])
    write("code_high.txt", [good[0], "128 4541 4540 4541 4541 0\n"])
    write("code_negative.txt", ["-1 3100 3100 3101 3100 0\n", good[1]])
    write("flag_two.txt", [good[0], "90 4541 4540 4541 4541 2\n"])
    write("late_comment.txt", [good[0], "# second comment\n", good[1]])

    # readout at a stored 4000, refused lines on their own
    write("read_good.txt", ["61 4000 4000 4000 4000 0\n", "61 3258 3259 3258 3258 0\n",
                            "61 4896 4897 4896 4896 0\n"])
    write("read_overflow.txt", ["61 4000 4001 4000 4000 0\n", "61 16383 16383 16383 16383 1\n"])
    write("read_zero.txt", ["61 0 0 0 0 0\n"])
    # the reference sags in the second window: the converter stops part way
    write("read_stopped.txt", ["61 4000 1377 0 0 0\n"])
    write("read_range.txt", ["61 2933 2934 2934 2934 0\n", "61 5540 5539 5539 5539 0\n"])


if __name__ == "__main__":
    main()
