# -----------------------------------------------------------------------------
# trim.py  one-point trim search at 27 C
# -----------------------------------------------------------------------------
"""Nearest-code trim search on the mirror's binary legs.

The period is T = A / (B + code) + t_d, where B is the base leg in units and
t_d the dead time. A proportional step from one reading ignores t_d and lands
one or two codes short, so the search fits A and t_d from two readings,
predicts, and then steps until the frequency error changes sign.
"""

import math
from dataclasses import dataclass, field

CODES = range(0, 128)


class TrimError(Exception):
    """A trim that cannot be completed."""


@dataclass
class TrimResult:
    code: int
    f_hz: float
    f_untrimmed_hz: float
    target_hz: float
    in_range: bool
    readings: dict = field(default_factory=dict)

    @property
    def residual_pct(self):
        return 100.0 * (self.f_hz - self.target_hz) / self.target_hz

    @property
    def step_pct(self):
        """Step between the adjacent codes about the target, in % of it."""
        below = [code for code in self.readings if self.readings[code] < self.target_hz]
        above = [code for code in self.readings if self.readings[code] >= self.target_hz]
        if not below or not above or min(above) != max(below) + 1:
            raise TrimError("no adjacent readings on both sides of the target")
        low, high = max(below), min(above)
        return 100.0 * (self.readings[high] - self.readings[low]) / self.target_hz


def fit_period(code_a, period_a, code_b, period_b, base):
    """A and t_d of T = A / (base + code) + t_d through two readings."""
    if code_a == code_b:
        raise TrimError("two readings at one code cannot be fitted")
    slope = 1.0 / (base + code_a) - 1.0 / (base + code_b)
    a = (period_a - period_b) / slope
    if a <= 0:
        raise TrimError(f"period does not fall as the code rises "
                        f"({period_a:.4g} s at {code_a}, {period_b:.4g} s at {code_b})")
    return a, period_a - a / (base + code_a)


def predict_code(a, dead_time, base, target_hz):
    """Code, unrounded, at which the fitted period equals 1 / target_hz."""
    ramp = 1.0 / target_hz - dead_time
    if ramp <= 0:
        raise TrimError(f"dead time {dead_time:.3g} s leaves no ramp at {target_hz:.4g} Hz")
    return a / ramp - base


def search(measure, base, nominal, target_hz=200e3, span=32):
    """Find the code whose frequency lies nearest target_hz.

    measure(codes) returns the frequencies in Hz at a list of codes, so that a
    caller can step TRIM inside one transient. The two fit readings are kept
    apart from the stepping readings, so a caller may take them on shorter
    windows. The number of calls is bounded by the code range.
    """
    def read(codes, store):
        codes = [code for code in dict.fromkeys(codes) if code not in store]
        if codes:
            values = measure(codes)
            if len(values) != len(codes):
                raise TrimError(f"{len(values)} readings for {len(codes)} codes")
            for code, value in zip(codes, values):
                if not value > 0:
                    raise TrimError(f"no frequency at code {code}")
                store[code] = float(value)

    fit = {}
    second = nominal + span if nominal + span <= CODES[-1] else nominal - span
    read([nominal, second], fit)
    a, dead_time = fit_period(nominal, 1.0 / fit[nominal], second, 1.0 / fit[second], base)
    guess = math.floor(predict_code(a, dead_time, base, target_hz))
    guess = min(max(guess, CODES[0]), CODES[-1] - 1)

    # The two codes about the prediction, then one code a step outwards
    # until the error changes sign.
    readings = {}
    codes = [guess, guess + 1]
    for _ in range(len(CODES)):
        read(codes, readings)
        below = [code for code in readings if readings[code] < target_hz]
        above = [code for code in readings if readings[code] >= target_hz]
        if below and above:
            if max(below) + 1 != min(above):
                raise TrimError("frequency is not monotonic in the code: "
                                + ", ".join(f"{c}: {readings[c]:.1f}" for c in sorted(readings)))
            break
        if not above and max(readings) < CODES[-1]:
            codes = [max(readings) + 1]
        elif not below and min(readings) > CODES[0]:
            codes = [min(readings) - 1]
        else:
            break
    else:
        raise TrimError("search did not close inside the code range")

    # Nearest code. An exact tie, which only sums of counts can give, keeps
    # the lower code.
    in_range = bool(below) and bool(above)
    code = min(readings, key=lambda c: (abs(readings[c] - target_hz), c))
    return TrimResult(code, readings[code], fit[nominal], target_hz, in_range,
                      {**fit, **readings})


def proportional_code(f_hz, nominal, base, target_hz=200e3):
    """The prediction that ignores t_d, kept to show what the fit corrects."""
    return (base + nominal) * target_hz / f_hz - base
