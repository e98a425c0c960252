# -----------------------------------------------------------------------------
# test_readout.py  master curve and count checks
# -----------------------------------------------------------------------------
import dataclasses
import json

import numpy as np
import pytest

from tsens.readout import (VALID_COUNTS, ReadoutError, fit, load, save, stored_reading,
                           temperature_from_count, worst_error)

TEMPERATURES = np.array([-40, -20, 0, 27, 50, 75, 100.0])


def resistor_law(t):
    dt = t - 27.0
    return 200e3 / (1 + 3.1e-3 * dt + 0.3e-6 * dt**2)


def test_fit_inverts_the_law(tmp_path):
    curve = fit(TEMPERATURES, resistor_law(TEMPERATURES), source="synthetic")
    between = np.linspace(-40, 100, 29)
    read = curve.temperature(resistor_law(between) / resistor_law(27.0))
    assert np.max(np.abs(read - between)) < 0.01
    save(curve, tmp_path / "curve.json")
    again = load(tmp_path / "curve.json")
    assert again.temperature(1.0) == pytest.approx(27.0, abs=1e-3)
    assert curve.temperature(resistor_law(100.0) / resistor_law(27.0)) > 99


def test_frequency_falls_with_temperature_sign():
    curve = fit(TEMPERATURES, resistor_law(TEMPERATURES))
    assert curve.temperature(1.05) < 27.0 < curve.temperature(0.95)


def test_curve_files_that_fail(tmp_path):
    with pytest.raises(ReadoutError, match="missing"):
        load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"coefficients\": [1, 2")
    with pytest.raises(ReadoutError, match="garbled"):
        load(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text(json.dumps({"coefficients": [1.0]}))
    with pytest.raises(ReadoutError, match="garbled"):
        load(tmp_path / "short.json")


def test_sweep_needs_the_reference_point():
    with pytest.raises(ReadoutError):
        fit([-40, 0, 50, 100], resistor_law(np.array([-40, 0, 50, 100.0])))


def test_counts():
    curve = fit(TEMPERATURES, resistor_law(TEMPERATURES))
    stored = stored_reading([4000, 4001, 3999, 4000])
    assert stored == 4000
    valid = (2900, 5600)
    assert temperature_from_count(4000, stored, False, valid, curve) == pytest.approx(27.0, abs=0.01)
    with pytest.raises(ReadoutError, match="overflow"):
        temperature_from_count(4000, stored, True, valid, curve)
    with pytest.raises(ReadoutError, match="outside"):
        temperature_from_count(0, stored, False, valid, curve)
    with pytest.raises(ReadoutError, match="outside"):
        temperature_from_count(16383, stored, False, valid, curve)
    with pytest.raises(ReadoutError):
        stored_reading([4000, 4000, 4000])


@pytest.mark.parametrize("read, true", [([27.5, 24.0], [27.0, 27.0]), ([24.0, 27.5], [27.0, 27.0])])
def test_worst_error_in_both_orders(read, true):
    error, index = worst_error(read, true)
    assert error == pytest.approx(3.0)
    assert read[index] == 24.0


def test_valid_counts_from_the_corner_figures():
    # 0.9 of slow_cold at 100 C and 1.1 of fast_hot at -40 C, 20 ms windows
    assert VALID_COUNTS == (2934, 5539)
    assert VALID_COUNTS[0] == pytest.approx(0.9 * 162.966e3 * 0.020, abs=1)
    assert VALID_COUNTS[1] == pytest.approx(1.1 * 251.781e3 * 0.020, abs=1)


def test_valid_range_edges():
    curve = fit(TEMPERATURES, resistor_law(TEMPERATURES))
    wide = dataclasses.replace(curve, q_min=0.5, q_max=2.0)
    for count in VALID_COUNTS:
        temperature_from_count(count, 4000.0, False, VALID_COUNTS, wide)
    for count in (VALID_COUNTS[0] - 1, VALID_COUNTS[1] + 1):
        with pytest.raises(ReadoutError, match="outside the valid range"):
            temperature_from_count(count, 4000.0, False, VALID_COUNTS, wide)


def test_missing_reference_and_bad_stored_reading():
    with pytest.raises(ReadoutError, match="missing reference"):
        temperature_from_count(0, 4000.0, False)
    with pytest.raises(ReadoutError, match="overflow"):
        temperature_from_count(16383, 4000.0, True)
    for stored in (0.0, -4000.0):
        with pytest.raises(ReadoutError, match="stored"):
            temperature_from_count(4000, stored, False)


def test_committed_curve_by_default():
    assert temperature_from_count(4000, 4000.0, False) == pytest.approx(27.0, abs=1e-9)
    hot = temperature_from_count(3300, 4000.0, False)
    cold = temperature_from_count(4800, 4000.0, False)
    assert cold < 27.0 < hot
