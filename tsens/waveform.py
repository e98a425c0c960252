# -----------------------------------------------------------------------------
# waveform.py  ngspice raw files, edges and frequency windows
# -----------------------------------------------------------------------------
"""Read ngspice raw files and measure the sensor frequency on them."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A raw file or a waveform that cannot give a trustworthy figure."""


# -----------------------------------------------------------------------------
# raw files
# -----------------------------------------------------------------------------

def read_raw(path):
    """Return {vector name: array} of the first plot in an ngspice raw file.

    Both the ASCII and the binary form of a real (transient or DC) plot are
    read. Anything else, or a file cut short, raises WaveformError.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: raw file missing")
    data = path.read_bytes()
    if not data:
        raise WaveformError(f"{path}: raw file empty")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: header ends before the values")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _header_int(path, header, "No. Variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise WaveformError(f"{path}: variable list cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise WaveformError(f"{path}: garbled variable line {fields}")
                names.append(fields[1])
            continue
        if line.startswith("Values:") or line.startswith("Binary:"):
            binary = line.startswith("Binary:")
            break
        if ":" not in line:
            raise WaveformError(f"{path}: garbled header line '{line[:60]}'")
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    if "complex" in header.get("Flags", ""):
        raise WaveformError(f"{path}: complex plot, a real plot was expected")
    variables = _header_int(path, header, "No. Variables")
    points = _header_int(path, header, "No. Points")
    if len(names) != variables or variables < 2:
        raise WaveformError(f"{path}: {len(names)} variable names for {variables} variables")
    if points < 2:
        raise WaveformError(f"{path}: {points} points")

    if binary:
        expected = points * variables * 8
        block = data[position:position + expected]
        if len(block) != expected:
            raise WaveformError(f"{path}: binary values cut short "
                                f"({len(block)} of {expected} bytes)")
        values = np.frombuffer(block, dtype="<f8").reshape(points, variables)
    else:
        tokens = data[position:].split()
        values = np.empty((points, variables))
        index = 0
        try:
            for point in range(points):
                if int(tokens[index]) != point:
                    raise WaveformError(f"{path}: point {point} out of order")
                index += 1
                for variable in range(variables):
                    values[point, variable] = float(tokens[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise WaveformError(f"{path}: ASCII values garbled or cut short "
                                f"near point {point}") from error

    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: values that are not finite")
    return {name.lower(): values[:, column].copy() for column, name in enumerate(names)}


def _header_int(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"{path}: header has no valid '{key}'") from error


# -----------------------------------------------------------------------------
# edges and windows
# -----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, rising or falling, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise WaveformError("time and value must be 1-D arrays of one length")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time is not strictly increasing")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


@dataclass(frozen=True)
class Window:
    """Frequency over a window, and over each half of its periods, and
    where a bench asks for it the split of its period (Parts)."""
    f_hz: float
    first_half_hz: float
    second_half_hz: float
    periods: int
    parts: object = None

    @property
    def halves_pct(self):
        return 100.0 * (self.second_half_hz - self.first_half_hz) / self.f_hz


def frequency(time, value, level, start, stop, edge="rise", minimum_periods=20):
    """Mean frequency of the edges inside [start, stop].

    The frequency is whole periods over their span, so a window that holds
    N + 1 edges measures N periods exactly, whatever its phase.
    """
    edges = crossings(time, value, level, edge)
    edges = edges[(edges >= start) & (edges <= stop)]
    periods = len(edges) - 1
    if periods < minimum_periods:
        raise WaveformError(f"{periods} periods between {start:.4g} s and {stop:.4g} s, "
                            f"at least {minimum_periods} needed")
    middle = periods // 2
    f_hz = periods / (edges[-1] - edges[0])
    first = middle / (edges[middle] - edges[0])
    second = (periods - middle) / (edges[-1] - edges[middle])
    return Window(f_hz, first, second, periods)


def settled(window, limit_pct=0.01):
    """True when the two halves of the window agree within limit_pct."""
    return abs(window.halves_pct) <= limit_pct


# -----------------------------------------------------------------------------
# parts of the period
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parts:
    """Mean parts of the period over the whole periods of a window.

    ramp_s is RST falling to VCAP crossing V_REF, comp_s that crossing to the
    comparator's output rising, reset_s that edge to the next fall of RST.
    va_ratio is V_A / V_REF averaged over the same span.
    """
    ramp_s: float
    comp_s: float
    reset_s: float
    va_ratio: float
    periods: int

    @property
    def period_s(self):
        return self.ramp_s + self.comp_s + self.reset_s


def period_parts(time, vcap, vref, comp, rst, va, vdd, start, stop, comp_level=0.15,
                 minimum_periods=8):
    """Split each period inside [start, stop] at the ramp's crossing of V_REF
    and at the comparator's output edge.

    The crossing is extrapolated from the ramp's passage through 80 and 95 %
    of V_REF, so a comparator that trips early (negative offset beyond its
    delay) gives a negative comparator part rather than no crossing. The
    comparator edge is read at comp_level times the supply because the
    one-shot takes it at a runt's height at fast corners. Every period must
    show its events in order, or the split is refused.
    """
    time = np.asarray(time, dtype=float)
    vcap = np.asarray(vcap, dtype=float)
    vref = np.asarray(vref, dtype=float)
    falls = crossings(time, rst, vdd / 2, "fall")
    falls = falls[(falls >= start) & (falls <= stop)]
    if len(falls) - 1 < minimum_periods:
        raise WaveformError(f"{len(falls) - 1} periods between {start:.4g} s and {stop:.4g} s, "
                            f"at least {minimum_periods} needed for the split")
    low = crossings(time, vcap - 0.80 * vref, 0.0, "rise")
    high = crossings(time, vcap - 0.95 * vref, 0.0, "rise")
    trips = crossings(time, comp, comp_level * vdd, "rise")
    ramp, delay, reset = [], [], []
    for begin, end in zip(falls[:-1], falls[1:]):
        first = low[(low > begin) & (low < end)]
        second = high[(high > begin) & (high < end)]
        trip = trips[(trips > begin) & (trips < end)]
        if len(first) == 0 or len(second) == 0 or len(trip) == 0 or trip[0] < second[0]:
            raise WaveformError(f"period from {begin:.6g} s: no ramp through 80 and 95 % "
                                f"of V_REF followed by a comparator edge")
        cross = second[0] + (second[0] - first[0]) / 3.0
        ramp.append(cross - begin)
        delay.append(trip[0] - cross)
        reset.append(end - trip[0])
    span = (time >= falls[0]) & (time <= falls[-1])
    ratio = np.asarray(va)[span] / vref[span]
    va_ratio = np.trapezoid(ratio, time[span]) / (time[span][-1] - time[span][0])
    return Parts(float(np.mean(ramp)), float(np.mean(delay)), float(np.mean(reset)),
                 float(va_ratio), len(falls) - 1)
