# -----------------------------------------------------------------------------
# test_waveform.py  raw files, edges and frequency windows
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from tsens.waveform import WaveformError, crossings, frequency, period_parts, read_raw, settled

CASES = Path(__file__).parent / "cases"
PERIOD = 5.0e-6
FIRST_RISE = 2.0e-6
HIGH_TIME = 1.0e-6
EDGE = 20e-9


@pytest.mark.parametrize("name", ["square_ascii.raw", "square_binary.raw"])
def test_known_period(name):
    wave = read_raw(CASES / name)
    window = frequency(wave["time"], wave["v(fout)"], 0.6, 0.0, 1.0)
    assert window.periods == 29
    assert window.f_hz == pytest.approx(1.0 / PERIOD, rel=1e-9)
    assert settled(window)


def test_vectors_keep_their_order():
    wave = read_raw(CASES / "square_ascii.raw")
    assert wave["v(va)"][-1] == pytest.approx(0.4)
    assert wave["v(fout)"].max() == pytest.approx(1.2)


def test_rising_and_falling_edges_are_not_swapped():
    wave = read_raw(CASES / "square_ascii.raw")
    rises = crossings(wave["time"], wave["v(fout)"], 0.6, "rise")
    falls = crossings(wave["time"], wave["v(fout)"], 0.6, "fall")
    assert rises[0] == pytest.approx(FIRST_RISE + EDGE / 2, rel=1e-12)
    assert falls[0] == pytest.approx(FIRST_RISE + 1.5 * EDGE + HIGH_TIME, rel=1e-12)
    assert falls[0] - rises[0] == pytest.approx(HIGH_TIME + EDGE, rel=1e-9)


def test_window_limits_and_halves():
    time = np.linspace(0, 200e-6, 200001)
    # period 5 us up to 100 us, then 4.9 us: the halves must disagree
    phase = np.where(time < 100e-6, time / 5e-6, 20 + (time - 100e-6) / 4.9e-6)
    value = (np.sin(2 * np.pi * phase) > 0).astype(float)
    window = frequency(time, value, 0.5, 20e-6, 180e-6)
    assert window.second_half_hz > window.first_half_hz
    assert not settled(window)
    with pytest.raises(WaveformError, match="periods"):
        frequency(time, value, 0.5, 20e-6, 60e-6)


def test_level_sign_matters():
    time = np.linspace(0, 1, 11)
    value = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1.0])
    assert len(crossings(time, value, 0.5, "rise")) == 3
    assert len(crossings(time, value, 0.5, "fall")) == 2
    assert len(crossings(time, -value, -0.5, "rise")) == 2


@pytest.mark.parametrize("name, message", [
    ("missing.raw", "missing"),
    ("empty.raw", "empty"),
    ("cut_ascii.raw", "cut short"),
    ("cut_binary.raw", "cut short"),
    ("garbled_ascii.raw", "garbled"),
    ("no_header.raw", "garbled header"),
])
def test_bad_raw_files_fail(name, message):
    with pytest.raises(WaveformError, match=message):
        read_raw(CASES / name)


def test_time_must_increase():
    with pytest.raises(WaveformError, match="increasing"):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# A converter cycle drawn by hand: RST falls, VCAP ramps at 0.1 V/us and
# crosses V_REF after 4 us, OUT rises 80 ns later, RST falls 200 ns after that.
RAMP, DELAY, RESET = 4.0e-6, 80e-9, 200e-9


def converter_cycles(periods=12, va_ratio=1.001, delay=DELAY):
    time = np.arange(0, periods * (RAMP + delay + RESET), 1e-9)
    phase = np.mod(time, RAMP + delay + RESET)
    vref = np.full_like(time, 0.4)
    vcap = np.where(phase < RAMP + delay, 0.1e6 * phase, 0.0)
    comp = np.where((phase > RAMP + delay) & (phase < RAMP + delay + 50e-9), 1.2, 0.0)
    rst = np.where(phase > RAMP + delay + 10e-9, 1.2, 0.0)
    rst[phase < 1e-9] = 1.2
    return time, vcap, vref, comp, rst, va_ratio * vref


def test_period_parts_known_answer():
    time, vcap, vref, comp, rst, va = converter_cycles()
    parts = period_parts(time, vcap, vref, comp, rst, va, 1.2, 0.0, time[-1])
    assert parts.ramp_s == pytest.approx(RAMP, abs=2e-9)
    assert parts.comp_s == pytest.approx(DELAY, abs=2e-9)
    assert parts.reset_s == pytest.approx(RESET, abs=2e-9)
    assert parts.period_s == pytest.approx(RAMP + DELAY + RESET, abs=1e-12)
    assert parts.va_ratio == pytest.approx(1.001, rel=1e-9)
    assert parts.periods == 11


def test_period_parts_early_trip_is_negative():
    # The comparator trips 60 ns before the ramp reaches V_REF.
    time, vcap, vref, comp, rst, va = converter_cycles(delay=-60e-9)
    parts = period_parts(time, vcap, vref, comp, rst, va, 1.2, 0.0, time[-1])
    assert parts.comp_s == pytest.approx(-60e-9, abs=2e-9)
    assert parts.ramp_s == pytest.approx(RAMP, abs=2e-9)


def test_period_parts_refuses_a_missing_edge():
    time, vcap, vref, comp, rst, va = converter_cycles()
    comp[(time > 20e-6) & (time < 25e-6)] = 0.0
    with pytest.raises(WaveformError, match="comparator edge"):
        period_parts(time, vcap, vref, comp, rst, va, 1.2, 0.0, time[-1])
    with pytest.raises(WaveformError, match="needed for the split"):
        period_parts(time, vcap, vref, comp, rst, va, 1.2, 0.0, 20e-6)
