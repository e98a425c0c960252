# -----------------------------------------------------------------------------
# test_trim.py  trim search on a synthetic period law
# -----------------------------------------------------------------------------
import pytest

from tsens.trim import CODES, TrimError, fit_period, proportional_code, search

BASE = 172
NOMINAL = 58
TARGET = 200e3


def law(a, dead_time):
    def period(code):
        return a / (BASE + code) + dead_time
    return period


def measuring(period, calls):
    def measure(codes):
        calls.append(list(codes))
        return [1.0 / period(code) for code in codes]
    return measure


def best_code(period):
    return min(CODES, key=lambda code: abs(1.0 / period(code) - TARGET))


def test_fit_recovers_the_law():
    period = law(1.1e-3, 140e-9)
    a, dead_time = fit_period(10, period(10), 90, period(90), BASE)
    assert a == pytest.approx(1.1e-3, rel=1e-9)
    assert dead_time == pytest.approx(140e-9, rel=1e-6)


def test_slow_corner_where_proportional_step_misses():
    # slow_cold: R*C 1.254 of typical and a long dead time, about 157 kHz
    dead_time = 135e-9
    a = 1.254 * (5e-6 - 140e-9) * (BASE + NOMINAL)
    period = law(a, dead_time)
    calls = []
    result = search(measuring(period, calls), BASE, NOMINAL, TARGET)
    best = best_code(period)
    assert result.code == best
    assert result.in_range
    assert abs(round(proportional_code(1.0 / period(NOMINAL), NOMINAL, BASE)) - best) >= 1
    assert result.f_untrimmed_hz == pytest.approx(1.0 / period(NOMINAL))
    assert abs(result.residual_pct) < 0.3
    assert len(calls) <= 3


@pytest.mark.parametrize("scale, dead_time", [(0.75, 60e-9), (1.0, 140e-9), (1.25, 200e-9)])
def test_nearest_code_over_the_range(scale, dead_time):
    a = scale * (5e-6 - 140e-9) * (BASE + NOMINAL)
    period = law(a, dead_time)
    result = search(measuring(period, []), BASE, NOMINAL, TARGET)
    assert result.code == best_code(period)
    assert result.residual_pct == pytest.approx(100 * (1 / period(result.code) - TARGET) / TARGET)


def test_out_of_range_is_flagged():
    period = law(2.0 * (5e-6 - 140e-9) * (BASE + NOMINAL), 140e-9)
    result = search(measuring(period, []), BASE, NOMINAL, TARGET)
    assert result.code == CODES[-1]
    assert not result.in_range
    assert result.residual_pct < -0.3


def test_nearest_of_two_in_both_orders():
    # readings equally spaced about the target except for a small skew
    for skew in (+1.0, -1.0):
        def measure(codes):
            return [TARGET + (code - 60) * 800.0 + skew * 300.0 for code in codes]
        result = search(measure, BASE, NOMINAL, TARGET)
        assert result.code == 60
        assert result.f_hz == pytest.approx(TARGET + skew * 300.0)


def test_bad_measurements_fail():
    with pytest.raises(TrimError):
        search(lambda codes: [0.0 for _ in codes], BASE, NOMINAL, TARGET)
    with pytest.raises(TrimError):
        search(lambda codes: [1.0], BASE, NOMINAL, TARGET)
    with pytest.raises(TrimError, match="does not fall"):
        search(lambda codes: [300e3 - code * 100.0 for code in codes], BASE, NOMINAL, TARGET)


def test_step_between_the_codes_about_the_target():
    # 800 Hz a code, so the step is 0.4 % of 200 kHz whichever side is nearer
    for skew in (+1.0, -1.0):
        def measure(codes):
            return [TARGET + (code - 60) * 800.0 + skew * 300.0 for code in codes]
        result = search(measure, BASE, NOMINAL, TARGET)
        assert result.step_pct == pytest.approx(0.4)


def test_step_needs_readings_on_both_sides():
    period = law(2.0 * (5e-6 - 140e-9) * (BASE + NOMINAL), 140e-9)
    result = search(measuring(period, []), BASE, NOMINAL, TARGET)
    with pytest.raises(TrimError, match="both sides"):
        result.step_pct


def test_exact_tie_keeps_the_lower_code():
    # 500 Hz a code about 60.5, so codes 60 and 61 sit exactly 250 Hz either side
    def measure(codes):
        return [TARGET + (code - 60.5) * 500.0 for code in codes]
    result = search(measure, BASE, NOMINAL, TARGET)
    assert result.code == 60
    assert result.residual_pct == pytest.approx(-0.125)
