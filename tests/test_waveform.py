# -----------------------------------------------------------------------------
# test_waveform.py  raw files, edges and frequency windows
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from tsens.waveform import WaveformError, crossings, frequency, read_raw, settled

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
