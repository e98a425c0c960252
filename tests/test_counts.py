# -----------------------------------------------------------------------------
# test_counts.py  count files, trim on counts, readout command
# -----------------------------------------------------------------------------
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tsens import readout
from tsens.counts import CountFileError, main, parse_line, read_counts, trim_counts
from tsens.trim import TrimError, proportional_code

CASES = Path(__file__).parent / "cases" / "counts"
ROOT = Path(__file__).resolve().parent.parent
TARGET_SUM = 16000

spec = importlib.util.spec_from_file_location("make_counts", CASES / "make_counts.py")
make_counts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_counts)


def sums(readings):
    return {reading.code: reading.total for reading in readings}


def run_tester(law, locked=False, phase=None, rounds=8):
    """Run the trim as a tester would, and return the result and the requests."""
    readings, requests = [], []
    for _ in range(rounds):
        step = trim_counts(readings)
        if not step.codes:
            return step.result, requests
        requests.append(step.codes)
        for code in step.codes:
            at = make_counts.restart_phase(code) if phase is None else phase
            counts = make_counts.counter(law(code), at, locked)
            readings.append(parse_line(make_counts.line(code, counts), len(readings) + 1, "model"))
    raise AssertionError(f"no result after {rounds} rounds: {requests}")


def nearest(law):
    """Nearest code by true frequency, with its margin over the next best in counts."""
    ranked = sorted(make_counts.CODES, key=lambda code: abs(law(code) - 200e3))
    margin = (abs(law(ranked[1]) - 200e3) - abs(law(ranked[0]) - 200e3)) * 0.08
    return ranked[0], margin


# -----------------------------------------------------------------------------
# Trim of known answer
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, code, residual", [
    ("upper.txt", 61, +0.08), ("upper_reversed.txt", 61, +0.08),
    ("lower.txt", 60, -0.08), ("lower_reversed.txt", 60, -0.08)])
def test_known_answer_files(name, code, residual):
    readings = read_counts(CASES / name)
    step = trim_counts(readings)
    result = step.result
    assert step.codes == ()
    assert result.code == code
    assert result.in_range

    # neighbours lose on the sum
    total = sums(readings)
    for other in (code - 1, code + 1):
        assert abs(total[other] - TARGET_SUM) > abs(total[code] - TARGET_SUM) + 10

    # residual from the sum, with its sign
    assert result.total == total[code]
    assert result.residual_pct == pytest.approx(100.0 * (total[code] - TARGET_SUM) / TARGET_SUM)
    assert result.residual_pct == pytest.approx(residual, abs=0.01)

    # stored reading near 4000, one 20 ms window of the chosen code
    law = make_counts.UPPER if code == 61 else make_counts.LOWER
    assert result.stored == pytest.approx(total[code] / 4)
    assert result.stored == pytest.approx(law(code) * 0.020, abs=1.0)


def test_file_order_does_not_matter():
    forward = trim_counts(read_counts(CASES / "upper.txt")).result
    backward = trim_counts(read_counts(CASES / "upper_reversed.txt")).result
    assert forward == backward


SLOW_COLD = make_counts.period_law(1.254 * (5e-6 - 140e-9) * (167 + 58), 135e-9)
FAST_HOT = make_counts.period_law(0.78 * (5e-6 - 140e-9) * (167 + 58), 60e-9)
TYPICAL = make_counts.period_law(1.01 * (5e-6 - 140e-9) * (167 + 58), 140e-9)


@pytest.mark.parametrize("law", [make_counts.UPPER, make_counts.LOWER, SLOW_COLD, FAST_HOT, TYPICAL])
def test_tester_loop_finds_the_nearest_code(law):
    best, margin = nearest(law)
    assert margin > 4, "law too close to a tie for a count test"
    result, requests = run_tester(law)
    assert requests[0] == (58, 90)
    assert len(requests[1]) == 2 and requests[1][1] == requests[1][0] + 1
    assert result.code == best
    assert abs(result.residual_pct) < 0.3
    assert result.residual_pct == pytest.approx(100 * (law(best) - 200e3) / 200e3, abs=0.02)
    assert len(requests) <= 4


def test_slow_cold_needs_the_fit():
    best, _ = nearest(SLOW_COLD)
    guess = round(proportional_code(SLOW_COLD(58), 58, 167))
    assert abs(guess - best) >= 1
    result, _ = run_tester(SLOW_COLD)
    assert result.code == best


def test_steps_until_the_sign_changes():
    # Four extra units from code 64 on, as an MSB carry with mismatch gives,
    # so the fit through 58 and 90 predicts two codes high.
    a = (1 / 200.1e3 - 140e-9) * (167 + 66 + 4)

    def law(code):
        return 1 / (a / (167 + code + (4 if code >= 64 else 0)) + 140e-9)

    best, margin = nearest(law)
    assert best == 66 and margin > 4
    result, requests = run_tester(law, rounds=12)
    assert requests[1] == (68, 69)
    assert requests[2:] == [(67,), (66,), (65,)]
    assert result.code == 66


def test_out_of_range_fails(tmp_path, capsys):
    law = make_counts.period_law(2.0 * (5e-6 - 140e-9) * (167 + 58))
    path = tmp_path / "slow.txt"
    path.write_text("".join(make_counts.law_lines(law)))
    assert main(["trim", str(path)]) == 1
    output = capsys.readouterr()
    assert "code         = 127" in output.out
    assert "in_range     = 0" in output.out
    assert "trim failed" in output.err


# -----------------------------------------------------------------------------
# Phase-locked counts (design review L4)
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 0.02, 0.3, 0.7, 0.99])
def test_walking_phase_picks_the_upper_code(phase):
    result, _ = run_tester(make_counts.TIE, phase=phase)
    assert result.code == 61
    assert abs(result.residual_pct) < 0.3


def test_walking_phase_file():
    readings = read_counts(CASES / "tie_walking.txt")
    total = sums(readings)
    for code in (60, 61):
        assert abs(total[code] - make_counts.TIE(code) * 0.080) < 1.0
    assert trim_counts(readings).result.code == 61


def test_locked_phase_shows_the_tie():
    readings = read_counts(CASES / "tie_locked.txt")
    by_code = {reading.code: reading for reading in readings}
    assert len(set(by_code[60].counts)) == 1 and len(set(by_code[61].counts)) == 1
    assert by_code[60].counts[0] == 4000 - 12 and by_code[61].counts[0] == 4000 + 12

    # the tie keeps the lower code, whose true frequency misses 0.3 %
    result = trim_counts(readings).result
    assert result.code == 60
    assert abs(100 * (make_counts.TIE(60) - 200e3) / 200e3) > 0.3


@pytest.mark.parametrize("name", ["tie_exact.txt", "tie_exact_reversed.txt"])
def test_exact_tie_keeps_the_lower_code(name):
    readings = read_counts(CASES / name)
    total = sums(readings)
    assert TARGET_SUM - total[60] == total[61] - TARGET_SUM == 20
    result = trim_counts(readings).result
    assert result.code == 60
    assert result.residual_pct == pytest.approx(-0.125)
    assert result.stored == 3995.0


# -----------------------------------------------------------------------------
# Files and readings that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("empty.txt", ": empty$"), ("comment_only.txt", "no readings"),
    ("short_line.txt", "5 fields"), ("blank_line.txt", "0 fields"),
    ("cut_last.txt", "no newline"), ("cut_last_whole.txt", "no newline"),
    ("garbled.txt", "not a decimal"), ("fraction.txt", "not a decimal"),
    ("negative.txt", "negative count"), ("wide_count.txt", "14 bits"),
    ("code_high.txt", "outside 0 to 127"), ("code_negative.txt", "outside 0 to 127"),
    ("flag_two.txt", "OVERFLOW is 2"), ("late_comment.txt", "3 fields")])
def test_bad_files_fail(name, message):
    # messages are matched past the file name, which can hold the same words
    with pytest.raises(CountFileError) as error:
        read_counts(CASES / name)
    assert re.search(message, str(error.value).split(name, 1)[1])
    assert main(["trim", str(CASES / name)]) == 1


def test_missing_file_fails():
    with pytest.raises(CountFileError, match="no such"):
        read_counts(CASES / "none.txt")
    for command in (["trim"], ["read", "--stored", "4000"]):
        run = subprocess.run([sys.executable, "-m", "tsens.counts", *command, str(CASES / "none.txt")],
                             cwd=ROOT, capture_output=True, text=True)
        assert run.returncode != 0
        assert "no such count file" in run.stderr


def test_trim_refuses_bad_readings(tmp_path):
    lines = make_counts.law_lines(make_counts.UPPER, codes=(58, 90))
    cases = {"twice": ([lines[0], lines[1], lines[0]], "read twice"),
             "overflow": ([lines[0], "90 16383 16383 16383 16383 1\n"], "OVERFLOW"),
             "zero": (["58 0 0 0 0 0\n", lines[1]], "no reference")}
    for name, (text, message) in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("".join(text))
        with pytest.raises(TrimError, match=message):
            trim_counts(read_counts(path))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line_loop(tmp_path, capsys):
    path = tmp_path / "counts.txt"
    path.write_text("# tester loop\n")
    arguments = ["trim"]
    for _ in range(8):
        assert main(arguments) == 0
        output = capsys.readouterr().out.split()
        if output[0] != "read":
            break
        with path.open("a") as handle:
            for code in map(int, output[1:]):
                counts = make_counts.counter(make_counts.UPPER(code), make_counts.restart_phase(code))
                handle.write(make_counts.line(code, counts))
        arguments = ["trim", str(path)]
    figures = dict(zip(output[0::3], output[2::3]))
    assert figures["code"] == "61"
    assert float(figures["residual_pct"]) == pytest.approx(0.08, abs=0.01)
    assert float(figures["stored"]) == pytest.approx(4003, abs=1)


def test_first_codes_from_the_module():
    run = subprocess.run([sys.executable, "-m", "tsens.counts", "trim"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.split() == ["read", "58", "90"]


def test_read_command(capsys):
    assert main(["read", str(CASES / "read_good.txt"), "--stored", "4000"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert len(rows) == 3
    assert [float(value) for value in rows[0][1:]] == [27.0] * 4

    # fewer counts than stored read hotter, more read colder
    curve = readout.load()
    assert float(rows[1][1]) == pytest.approx(curve.temperature(3258 / 4000), abs=1e-3)
    assert 95 < float(rows[1][1]) < 105
    assert -40 < float(rows[2][1]) < 0


@pytest.mark.parametrize("name, message", [
    ("read_overflow.txt", "counter overflow"), ("read_zero.txt", "count 0"),
    ("read_range.txt", "2933 outside"), ("read_range.txt", "5540 outside"),
    ("read_stopped.txt", "count 1377 outside the valid range 2934 to 5539: fewer FOUT edges")])
def test_read_command_refuses(name, message, capsys):
    assert main(["read", str(CASES / name), "--stored", "4000"]) == 1
    assert message in capsys.readouterr().err
