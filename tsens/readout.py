# -----------------------------------------------------------------------------
# readout.py  master curve and count to temperature
# -----------------------------------------------------------------------------
"""Convert a frequency ratio or a 20 ms count to temperature.

The master curve is T = P(q - 1), a polynomial of the period ratio
q = f(27 C) / f, fitted to the typical-corner sweep of the transistor
converter. The period follows R(T), which is nearly linear in T, so a
quartic in q holds the sweep to a few hundredths of a kelvin. After a
one-point trim the readout divides the stored 27 C reading by every reading.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CURVE_FILE = Path(__file__).with_name("master_curve.json")

# Valid range of a 20 ms count. The frequencies are the whole converter with
# the extracted core, trimmed at 27 C, from the CI run at commit c0dcfd3. At
# 100 C slow_cold is the slowest corner (typical 163.07 kHz, fast_hot
# 163.515 kHz), and at -40 C fast_hot is the fastest (typical 251.552 kHz,
# slow_cold 251.668 kHz).
WINDOW_S          = 0.020
SLOWEST_100C_HZ   = 162.966e3
FASTEST_M40C_HZ   = 251.781e3
VALID_COUNTS      = (math.ceil(0.9 * SLOWEST_100C_HZ * WINDOW_S),       # 2934
                     math.floor(1.1 * FASTEST_M40C_HZ * WINDOW_S))      # 5539


class ReadoutError(Exception):
    """A reading that must not be converted."""


@dataclass(frozen=True)
class MasterCurve:
    coefficients: tuple      # highest power first, in (q - 1)
    q_min: float
    q_max: float
    source: str

    def temperature(self, ratio):
        """Temperature at a frequency ratio r = f / f(27 C)."""
        period_ratio = 1.0 / np.asarray(ratio, dtype=float)
        if np.any(period_ratio < self.q_min) or np.any(period_ratio > self.q_max):
            raise ReadoutError(f"period ratio outside the master curve's range "
                               f"{self.q_min:.4f} to {self.q_max:.4f}")
        return np.polyval(self.coefficients, period_ratio - 1.0)


def fit(temperatures, frequencies, reference_temperature=27.0, degree=4, source=""):
    """Fit T = P(f(reference) / f - 1) to a sweep that contains the reference."""
    temperatures = np.asarray(temperatures, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if temperatures.shape != frequencies.shape or len(temperatures) < degree + 1:
        raise ReadoutError(f"{len(temperatures)} points cannot fit degree {degree}")
    matches = np.nonzero(np.isclose(temperatures, reference_temperature))[0]
    if len(matches) != 1:
        raise ReadoutError(f"the sweep must hold {reference_temperature} C once")
    # The constant term is the reference temperature itself, so the curve
    # reads exactly 27 C at the stored reading.
    period_ratio = frequencies[matches[0]] / frequencies
    x = period_ratio - 1.0
    powers = np.column_stack([x ** k for k in range(degree, 0, -1)])
    slopes, *_ = np.linalg.lstsq(powers, temperatures - reference_temperature, rcond=None)
    coefficients = np.append(slopes, reference_temperature)
    span = period_ratio.max() - period_ratio.min()
    return MasterCurve(tuple(coefficients), float(period_ratio.min() - 0.05 * span),
                       float(period_ratio.max() + 0.05 * span), source)


def save(curve, path=CURVE_FILE):
    Path(path).write_text(json.dumps({
        "generator": "make master (python3 -m tsens.bench master)",
        "source": curve.source,
        "form": "T_degC = polyval(coefficients, f(27 C) / f - 1)",
        "coefficients": list(curve.coefficients),
        "period_ratio_range": [curve.q_min, curve.q_max],
    }, indent=2) + "\n")


def load(path=CURVE_FILE):
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path}: master curve missing, run make master")
    try:
        data = json.loads(path.read_text())
        return MasterCurve(tuple(float(c) for c in data["coefficients"]),
                           float(data["period_ratio_range"][0]),
                           float(data["period_ratio_range"][1]),
                           str(data.get("source", "")))
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise ReadoutError(f"{path}: master curve garbled") from error


def stored_reading(counts):
    """The 27 C reading kept after trim: the mean of four counts."""
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (4,) or np.any(counts <= 0):
        raise ReadoutError("the stored reading needs four positive counts")
    return float(counts.mean())


def temperature_from_count(count, stored, overflow, valid=VALID_COUNTS, curve=None):
    """Temperature of one 20 ms count.

    valid is (lowest, highest) count the macro can give: 0.9 times the count
    at 100 C at the slowest corner to 1.1 times the count at -40 C at the
    fastest. OVERFLOW, a missing reference (count 0, no FOUT edge) and counts
    outside that range, such as a window in which the reference detector
    stopped the converter part way, are refused.
    """
    if overflow:
        raise ReadoutError("counter overflow")
    if count == 0:
        raise ReadoutError(f"count 0, FOUT held by a missing reference, "
                           f"outside the valid range {valid[0]} to {valid[1]}")
    if not stored > 0:
        raise ReadoutError(f"stored reading {stored} is not a positive count")
    if count < valid[0]:
        raise ReadoutError(f"count {count} outside the valid range {valid[0]} to {valid[1]}: "
                           f"fewer FOUT edges than the macro gives at 100 C, a converter "
                           f"stopped by a sagging reference or one that never started")
    if count > valid[1]:
        raise ReadoutError(f"count {count} outside the valid range {valid[0]} to {valid[1]}")
    if curve is None:
        curve = load()
    return float(curve.temperature(count / stored))


def worst_error(read, true):
    """Largest |read - true| and where it occurs."""
    error = np.asarray(read, dtype=float) - np.asarray(true, dtype=float)
    if error.size == 0:
        raise ReadoutError("no readings")
    index = int(np.argmax(np.abs(error)))
    return float(abs(error[index])), index
