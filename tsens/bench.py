# -----------------------------------------------------------------------------
# bench.py  command benches: trim, carry, tempco, supply, rejection, sweep
# -----------------------------------------------------------------------------
"""Command benches of the converter, run by signoff at each corner.

Each prints its figures as 'name = value' lines and exits non-zero when a
simulation or a measurement fails.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from tsens import readout, spice, trim

BASE = 167                   # base leg, units
NOMINAL = 58                 # nominal code
TARGET_HZ = 200e3

# A window of (N + 1) periods holds at least N whole periods at any phase.
# The fit readings are untrimmed, and the slowest is slow_cold at the nominal
# code, about 160 kHz at 27 C, less 4 sigma of mismatch at up to 3 % sigma.
# The halves of 21-period windows agreed within 0.001 % in every run of make
# mismatch (30 trims), so 11 periods read the frequency to some 0.002 %,
# and the fit, which needs 0.05 %, takes 5.
SLOWEST_UNTRIMMED_HZ = 140e3
FIT_PERIODS = 5
FIT_WINDOW = (FIT_PERIODS + 1) / SLOWEST_UNTRIMMED_HZ      # 43 us
PERIODS = 11
WINDOW = 62e-6               # 11 periods down to 186 kHz, near the trimmed code
WIDE_WINDOW = 74e-6          # 11 periods down to 155 kHz, trimmed, over temperature
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
TEMPERATURES = (-40.0, -20.0, 0.0, 50.0, 75.0, 100.0)
SWEEP = (-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def trimmed(corner, temp=TRIM_TEMP, vdd=TRIM_VDD, parts=False):
    """Trim search at 27 C and 1.2 V in one transient, TRIM set between windows.

    With parts, the stepping readings also split their periods, so that the
    chosen code's window carries its split.
    """
    calls = []
    seen = {}
    with spice.Transient(corner, "trim", NOMINAL, temp=temp, vdd=vdd, parts=parts) as run:
        def measure(codes):
            calls.append(codes)
            if len(calls) == 1:
                # The two fit readings need only 0.05 %, so they take short windows.
                window, minimum = FIT_WINDOW, FIT_PERIODS
            else:
                (c0, f0), (c1, f1) = list(seen.items())[:2]   # the fit readings
                a, dead_time = trim.fit_period(c0, 1 / f0, c1, 1 / f1, BASE)
                slowest = min(1 / (a / (BASE + code) + dead_time) for code in codes)
                window, minimum = max(WINDOW, (PERIODS + 0.5) / (0.98 * slowest)), PERIODS
            wave, spans = run.windows(list(codes), window)
            windows = spice.read_windows(wave, spans, f"trim reading {len(calls)}", run.supply,
                                         minimum, parts and len(calls) > 1)
            for code, result in zip(codes, windows):
                seen.setdefault(code, result.f_hz)
                measure.windows[code] = result
            return [result.f_hz for result in windows]

        measure.windows = {}
        result = trim.search(measure, BASE, NOMINAL, TARGET_HZ)
    return result, measure.windows[result.code]


def print_trim(result, window):
    figure("f_khz", result.f_hz / 1e3)
    figure("f_first_half_khz", window.first_half_hz / 1e3)
    figure("f_second_half_khz", window.second_half_hz / 1e3)
    figure("f_untrimmed_khz", result.f_untrimmed_hz / 1e3)
    figure("code", result.code)
    figure("residual_pct", result.residual_pct)
    figure("in_range", int(result.in_range))
    units = BASE + result.code
    figure("spare_pct", 100 * min(units / BASE, (BASE + trim.CODES[-1]) / units) - 100)
    if result.in_range:
        figure("step_pct", result.step_pct)


def run_trim(corner):
    result, window = trimmed(corner)
    print_trim(result, window)


CARRIES = (7, 15, 31, 63)


def run_carry(corner):
    """Trim step at each carry against one unit's step beside it.

    The step from c to c + 1 at a carry is set against the mean of the steps
    from c - 1 to c and from c + 1 to c + 2, each of one unit, all read in one
    transient at 27 C.
    """
    codes = [code + offset for code in CARRIES for offset in (-1, 0, 1, 2)]
    windows = spice.measure(corner, codes, FIT_WINDOW, "carry", temp=TRIM_TEMP, vdd=TRIM_VDD,
                            minimum_periods=FIT_PERIODS)
    f = {code: window.f_hz for code, window in zip(codes, windows)}
    ratios = []
    for code in CARRIES:
        unit = (f[code] - f[code - 1] + f[code + 2] - f[code + 1]) / 2
        ratio = (f[code + 1] - f[code]) / unit
        figure(f"step_{code}_pct", 100 * (f[code + 1] / f[code] - 1))
        figure(f"unit_{code}_pct", 100 * unit / f[code])
        figure(f"ratio_{code}", ratio)
        ratios.append(ratio)
    figure("ratio_max", max(ratios))
    figure("ratio_min", min(ratios))


def at_temp(name, temp, unit):
    return f"{name}_{temp:+.0f}_{unit}".replace("+", "p").replace("-", "m")


def print_parts(temp, parts):
    """The split of the period at one temperature (waveform.period_parts)."""
    figure(at_temp("ramp", temp, "ns"), parts.ramp_s * 1e9)
    figure(at_temp("comp", temp, "ns"), parts.comp_s * 1e9)
    figure(at_temp("reset", temp, "ns"), parts.reset_s * 1e9)
    figure(at_temp("va", temp, "ppm"), (parts.va_ratio - 1) * 1e6)


def run_tempco(corner):
    curve = readout.load()
    result, window = trimmed(corner, parts=True)
    print_trim(result, window)
    print_parts(TRIM_TEMP, window.parts)
    reads, trues = [TRIM_TEMP], [TRIM_TEMP]
    for temp in TEMPERATURES:
        (at,) = spice.measure(corner, [result.code], WIDE_WINDOW, f"t{temp:+.0f}",
                              temp=temp, vdd=TRIM_VDD, minimum_periods=PERIODS, parts=True)
        read = float(curve.temperature(at.f_hz / result.f_hz))
        figure(at_temp("f", temp, "khz"), at.f_hz / 1e3)
        figure(at_temp("read", temp, "c"), read)
        print_parts(temp, at.parts)
        reads.append(read)
        trues.append(temp)
    error, index = readout.worst_error(reads, trues)
    figure("error_c", error)
    figure("worst_at_c", trues[index])


def run_supply(corner):
    result, window = trimmed(corner)
    print_trim(result, window)
    values = {TRIM_VDD: result.f_hz}
    for vdd in (1.08, 1.32):
        (at,) = spice.measure(corner, [result.code], WINDOW, f"vdd{vdd:.2f}",
                              temp=TRIM_TEMP, vdd=vdd, minimum_periods=PERIODS)
        values[vdd] = at.f_hz
        figure(f"f_{int(round(vdd * 100))}_khz", at.f_hz / 1e3)
    figure("change_pct", 100 * (max(values.values()) - min(values.values())) / values[TRIM_VDD])


def run_rejection(corner):
    values = {}
    for scale in (0.95, 1.0, 1.05):
        (at,) = spice.measure(corner, [NOMINAL], WINDOW, f"vref{scale:.2f}",
                              vref=round(corner.vref * scale, 6), minimum_periods=PERIODS)
        values[scale] = at.f_hz
        figure(f"f_vref_{int(round(scale * 100))}_khz", at.f_hz / 1e3)
    figure("vref_change_pct", 100 * (values[1.05] - values[0.95]) / values[1.0])


def run_sweep(corner, output):
    rows = []
    for temp in SWEEP:
        (at,) = spice.measure(corner, [NOMINAL], WIDE_WINDOW, f"s{temp:+.0f}", temp=temp,
                             minimum_periods=PERIODS)
        rows.append((temp, at.f_hz))
        figure(at_temp("f", temp, "khz"), at.f_hz / 1e3)
    if output:
        with open(output, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", corner.name, "code", NOMINAL])
            writer.writerow(["temp_c", "f_hz"])
            writer.writerows(rows)


def run_master(sweep, curve_file):
    """Fit the master curve to a sweep written by run_sweep."""
    with open(sweep) as handle:
        lines = list(csv.reader(handle))
    if len(lines) < 3 or lines[1] != ["temp_c", "f_hz"]:
        raise readout.ReadoutError(f"{sweep}: not a sweep file")
    data = np.array(lines[2:], dtype=float)
    curve = readout.fit(data[:, 0], data[:, 1], source=f"{sweep}, {lines[0][1]} corner, code {lines[0][3]}")
    readout.save(curve, curve_file)
    read = curve.temperature(data[:, 1] / data[data[:, 0] == 27.0, 1][0])
    figure("fit_error_c", float(np.max(np.abs(read - data[:, 0]))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["trim", "carry", "tempco", "supply", "rejection", "sweep", "master"])
    parser.add_argument("--output", help="sweep: CSV file to write")
    parser.add_argument("--sweep", default="build/sweep.csv", help="master: sweep CSV to fit")
    parser.add_argument("--curve", default=str(readout.CURVE_FILE), help="master: curve file")
    arguments = parser.parse_args(argv)
    start = spice.cpu_seconds()
    try:
        if arguments.bench == "master":
            run_master(arguments.sweep, arguments.curve)
            return 0
        corner = spice.corner_from_environment()
        if arguments.bench == "sweep":
            run_sweep(corner, arguments.output)
        else:
            {"trim": run_trim, "carry": run_carry, "tempco": run_tempco, "supply": run_supply,
             "rejection": run_rejection}[arguments.bench](corner)
    except (spice.SimulationError, trim.TrimError, readout.ReadoutError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    figure("cpu_s", spice.cpu_seconds() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
