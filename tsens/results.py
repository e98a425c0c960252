# -----------------------------------------------------------------------------
# results.py  bench figures gathered for the datasheet
# -----------------------------------------------------------------------------
"""CSV tables of the tempco and trim benches for the datasheet."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tsens import readout
from tsens.bench import TRIM_TEMP
from tsens.trim import CODES

ROOT = Path(__file__).resolve().parent.parent
LIMITS_FILE = ROOT / "signoff" / "tsens.limits.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
LIMIT_ROWS = ("temperature_error",)
EXTRACTED = "* igen, extracted by the project"
TRIM_FIGURES = ("f_khz", "f_untrimmed_khz", "code", "residual_pct")

LINE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
NUMBER = re.compile(r"-?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?")
RUN_NAME = re.compile(r"(?P<corner>[a-z]((?!_(temp|vdd|sample)(_|$))[a-z_])*)"
                      r"(_temp_(?P<temp>-?[0-9.]+))?(_vdd_(?P<vdd>[0-9.]+))?"
                      r"(_sample_(?P<sample>[0-9]+))?")
AT_TEMP = re.compile(r"(f|read)_([mp])([0-9]+)_(khz|c)")
PART = re.compile(r"(ramp|comp|reset|va)_([mp])([0-9]+)_(ns|ppm)")
PARTS = ("ota", "charge", "comp", "reset")

COLUMNS = {
    "tempco_corners.csv":  ("corner", "temp_c", "f_khz", "read_c", "error_c", "complete"),
    "trim_corners.csv":    ("corner", "f_untrimmed_khz", "code", "f_khz", "residual_pct", "complete"),
    "tempco_mismatch.csv": ("corner", "sample", "temp_c", "f_khz", "read_c", "error_c", "complete"),
    "trim_mismatch.csv":   ("corner", "sample", "f_untrimmed_khz", "code", "f_khz", "residual_pct",
                            "complete"),
    "tempco_statistics.csv": ("corner", "temp_c", "samples", "worst_abs_c", "mean_c", "sigma_c",
                              "mean_plus_3sigma_c"),
    "tempco_parts.csv":    ("corner", "temp_c", "part", "samples", "sigma_c", "worst_sample",
                            "in_worst_sample_c"),
    "limits.csv":          ("row", "min", "max", "unit"),
}


class ResultsError(Exception):
    """A results folder or log that cannot be read as a whole."""


@dataclass
class Run:
    bench: str
    corner: str
    sample: int | None
    folder: Path
    source: str
    values: dict = field(default_factory=dict)

    def name(self):
        sample = "" if self.sample is None else f" sample {self.sample}"
        return f"{self.bench} {self.corner}{sample}"


# -----------------------------------------------------------------------------
# Logs and run folders
# -----------------------------------------------------------------------------
def parse_log(path):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = LINE.fullmatch(line)
        if not match:
            raise ResultsError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        name, text = match.groups()
        if not NUMBER.fullmatch(text):
            raise ResultsError(f"{path}:{number}: {name} is not a number: {text!r}")
        if name in values:
            raise ResultsError(f"{path}:{number}: {name} given twice")
        values[name] = float(text)
    if "code" in values:
        code = values["code"]
        if not code.is_integer() or int(code) not in CODES:
            raise ResultsError(f"{path}: code {code:g} is not a trim code")
        values["code"] = int(code)
    return values


def check_extracted(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise ResultsError(f"{cells}: missing, so the netlist of the run is unknown")
    with cells.open() as handle:
        head = [handle.readline().rstrip("\n") for _ in range(5)]
    if EXTRACTED not in head:
        raise ResultsError(f"{cells}: igen is not the extracted netlist in this run")


def read_runs(out, bench, source):
    folder = out / "spec" / bench
    if not folder.is_dir():
        return []
    runs = []
    for run_folder in sorted(folder.iterdir()):
        if not run_folder.is_dir():
            continue
        match = RUN_NAME.fullmatch(run_folder.name)
        if not match:
            raise ResultsError(f"{run_folder}: not a run folder name of bench {bench}")
        if bench == "trim" and match["temp"] is not None and float(match["temp"]) != TRIM_TEMP:
            raise ResultsError(f"{run_folder}: trim away from {TRIM_TEMP:g} C")
        log = run_folder / "command.log"
        if not log.is_file():
            raise ResultsError(f"{log}: missing")
        check_extracted(run_folder)
        sample = None if match["sample"] is None else int(match["sample"])
        runs.append(Run(bench, match["corner"], sample, run_folder, source, parse_log(log)))
    return runs


def corner_key(corner):
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)


def run_key(run):
    return (corner_key(run.corner), -1 if run.sample is None else run.sample)


# -----------------------------------------------------------------------------
# Readings of a run
# -----------------------------------------------------------------------------
def number(value):
    return f"{value:.6g}"


def tempco_points(run):
    """Readings (temp, f, read) of a tempco run, and whether it finished."""
    values = run.values
    complete = "error_c" in values
    frequencies, reads = {}, {}
    for name, value in values.items():
        match = AT_TEMP.fullmatch(name)
        if match:
            temp = float(match[3]) * (-1 if match[2] == "m" else 1)
            (frequencies if match[1] == "f" else reads)[temp] = value
    for temp in reads:
        if temp not in frequencies:
            raise ResultsError(f"{run.folder}: a reading at {temp:g} C without its frequency")

    # A run stopped between a frequency and its reading leaves that frequency
    # as the last line, and the point is left out.
    unread = [temp for temp in frequencies if temp not in reads]
    last = AT_TEMP.fullmatch(list(values)[-1]) if values else None
    if unread and (complete or len(unread) > 1 or not last or last[1] != "f"):
        raise ResultsError(f"{run.folder}: frequency at {unread[0]:g} C without its reading")
    if complete and any(name not in values for name in TRIM_FIGURES):
        raise ResultsError(f"{run.folder}: error_c given but the trim figures are not")

    points = []
    if "f_khz" in values:
        points.append((TRIM_TEMP, values["f_khz"], TRIM_TEMP))
    points += [(temp, frequencies[temp], reads[temp]) for temp in reads]
    return sorted(points), complete


def tempco_rows(run, with_sample):
    points, complete = tempco_points(run)
    head = [run.corner] + ([str(run.sample)] if with_sample else [])
    if not points:
        return [head + ["", "", "", "", "0"]], complete, None
    rows = [head + [f"{temp:g}", number(f), number(read), number(read - temp), str(int(complete))]
            for temp, f, read in points]
    return rows, complete, max(temp for temp, _, _ in points)


def trim_row(run, with_sample):
    values = run.values
    complete = all(name in values for name in TRIM_FIGURES)
    head = [run.corner] + ([str(run.sample)] if with_sample else [])
    fields = ["" if name not in values else
              str(values[name]) if name == "code" else number(values[name])
              for name in ("f_untrimmed_khz", "code", "f_khz", "residual_pct")]
    return head + fields + [str(int(complete))], complete


def limit_rows(path):
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from None
    rows = []
    for row in LIMIT_ROWS:
        found = [spec for spec in specs if spec.get("name") == row]
        if len(found) != 1 or not ("min" in found[0] or "max" in found[0]):
            raise ResultsError(f"{path}: no single limit for row {row}")
        spec = found[0]
        rows.append([row, number(spec["min"]) if "min" in spec else "",
                     number(spec["max"]) if "max" in spec else "", spec.get("unit", "")])
    return rows


# -----------------------------------------------------------------------------
# Statistics over mismatch samples and the split of their errors
# -----------------------------------------------------------------------------
def sigma(values):
    return float(np.std(values, ddof=1)) if len(values) > 1 else math.nan


def statistics_rows(runs):
    """Worst |error|, mean, sigma and |mean| + 3 sigma at each corner and
    temperature over the samples that read there, and a 'worst' row a corner
    that takes the largest of each over the temperatures."""
    errors = {}
    for run in runs:
        points, _ = tempco_points(run)
        for temp, _, read in points:
            if temp != TRIM_TEMP:
                errors.setdefault((run.corner, temp), []).append(read - temp)
    rows, per_corner = [], {}
    for (corner, temp), values in sorted(errors.items(), key=lambda item: (
            corner_key(item[0][0]), item[0][1])):
        mean, spread = float(np.mean(values)), sigma(values)
        figures = (max(abs(value) for value in values), mean, spread, abs(mean) + 3 * spread)
        rows.append([corner, f"{temp:g}", str(len(values))] + [number(value) for value in figures])
        per_corner.setdefault(corner, []).append((len(values), figures))

    def largest(values, key=lambda value: value):
        # a sigma of one sample is nan and is left out; 0 when none is left
        return max([0.0] + [value for value in values if not math.isnan(value)], key=key)

    for corner in sorted(per_corner, key=corner_key):
        counts = [count for count, _ in per_corner[corner]]
        worst_abs, means, spreads, bounds = zip(*(figures for _, figures in per_corner[corner]))
        figures = (largest(worst_abs), largest(means, key=abs), largest(spreads), largest(bounds))
        rows.append([corner, "worst", str(min(counts))] + [number(value) for value in figures])
    return rows


def log_parts(run):
    """The period's parts at each temperature of a tempco run: the logarithms
    whose changes from 27 C move the period ratio q.

    ramp = C V_REF R / (k V_A), so ln(ramp) = ln(C R / k) - ln(V_A / V_REF):
    ota is -ln(V_A / V_REF), charge the rest (capacitor, rsil, mirror ratio,
    leakage on VCAP). period = ramp (1 + (comp + reset) / ramp), and the second
    factor is shared between the comparator and the reset by their times.
    """
    found = {}
    for name, value in run.values.items():
        match = PART.fullmatch(name)
        if match:
            temp = float(match[3]) * (-1 if match[2] == "m" else 1)
            found.setdefault(temp, {})[match[1]] = value
    parts = {}
    for temp, values in found.items():
        if set(values) != {"ramp", "comp", "reset", "va"}:
            raise ResultsError(f"{run.folder}: the period's parts at {temp:g} C are not all there")
        va = 1 + values["va"] * 1e-6
        extra = (values["comp"] + values["reset"]) / values["ramp"]
        shared = math.log1p(extra)
        comp_share = values["comp"] / (values["comp"] + values["reset"])
        parts[temp] = {"ota": -math.log(va),
                       "charge": math.log(values["ramp"] * va),
                       "comp": shared * comp_share,
                       "reset": shared * (1 - comp_share)}
    return parts


def parts_rows(runs, curve):
    """Each part's share of the samples' spread of error, in degC.

    A sample's error moves by P'(q - 1) q d(ln q) from the samples' mean, and
    ln q changes by the sum over the parts of L(T) - L(27 C); each part's
    term, less its mean over the samples, is its share. The shares add up to
    the sample's error less the mean error, to first order.
    """
    slope = np.polyder(np.asarray(curve.coefficients, dtype=float))
    shares = {}
    for run in runs:
        points, _ = tempco_points(run)
        parts = log_parts(run)
        if not parts:
            continue
        if TRIM_TEMP not in parts:
            raise ResultsError(f"{run.folder}: the period's parts at {TRIM_TEMP:g} C are missing")
        f27 = dict((temp, f) for temp, f, _ in points).get(TRIM_TEMP)
        for temp, f, read in points:
            if temp == TRIM_TEMP or temp not in parts:
                continue
            q = f27 / f
            gain = float(np.polyval(slope, q - 1)) * q
            for part in PARTS:
                term = gain * (parts[temp][part] - parts[TRIM_TEMP][part])
                shares.setdefault((run.corner, temp, part), []).append(
                    (run.sample, term, read - temp))
    rows = []
    for (corner, temp, part), values in sorted(shares.items(), key=lambda item: (
            corner_key(item[0][0]), item[0][1], PARTS.index(item[0][2]))):
        terms = [term for _, term, _ in values]
        mean = float(np.mean(terms))
        sample, term, _ = max(values, key=lambda value: abs(value[2]))
        rows.append([corner, f"{temp:g}", part, str(len(values)), number(sigma(terms)),
                     str(sample), number(term - mean)])
    return rows


# -----------------------------------------------------------------------------
# Collection
# -----------------------------------------------------------------------------
def collect(signoff, mismatch, label, output, limits=LIMITS_FILE):
    """Read every tempco and trim run, then write the tables; returns notes."""
    if not label or any(mark in label for mark in '"\n\r'):
        raise ResultsError(f"run label {label!r} must be one line without double quotes")
    for folder in [signoff, *mismatch]:
        if not (Path(folder) / "spec").is_dir():
            raise ResultsError(f"{folder}: no spec folder of a signoff run")

    runs = {"tempco": [], "trim": []}
    for bench in runs:
        runs[bench] += read_runs(Path(signoff), bench, signoff)
    for folder in mismatch:
        found = read_runs(Path(folder), "tempco", folder) + read_runs(Path(folder), "trim", folder)
        if not any(run.sample is not None for run in found):
            raise ResultsError(f"{folder}: no mismatch sample of bench tempco or trim")
        for run in found:
            runs[run.bench].append(run)

    notes = []
    nominal, samples = {}, {}
    for bench, bench_runs in runs.items():
        nominal[bench], samples[bench] = [], []
        keys = set()
        for run in sorted(bench_runs, key=run_key):
            if run.sample is None and run.source != signoff:
                notes.append(f"not used    {run.name()} in {run.source}, not a mismatch sample")
                continue
            key = (run.corner, run.sample)
            if key in keys:
                raise ResultsError(f"{run.folder}: {run.name()} found twice")
            keys.add(key)
            (nominal if run.sample is None else samples)[bench].append(run)
        corners = {run.corner for run in nominal[bench]}
        for corner in CORNERS:
            if corner not in corners:
                raise ResultsError(f"{signoff}: no {bench} run at corner {corner}")

    tables = {name: [] for name in COLUMNS}
    sources = {name: [] for name in COLUMNS}

    def add(name, rows, run):
        tables[name] += rows
        if run.source not in sources[name]:
            sources[name].append(run.source)

    for with_sample, table, group in ((False, "tempco_corners.csv", nominal),
                                      (True, "tempco_mismatch.csv", samples)):
        for run in group["tempco"]:
            rows, complete, reached = tempco_rows(run, with_sample)
            add(table, rows, run)
            if not complete:
                where = "no reading" if reached is None else f"readings up to {reached:g} C"
                notes.append(f"incomplete  {run.name()}, {where}, no error_c ({run.folder})")

    for with_sample, table, group in ((False, "trim_corners.csv", nominal),
                                      (True, "trim_mismatch.csv", samples)):
        for run in group["trim"]:
            row, complete = trim_row(run, with_sample)
            add(table, [row], run)
            if not complete:
                notes.append(f"incomplete  {run.name()}, no trim result ({run.folder})")

    # Only samples that reached error_c enter the statistics and the split,
    # so that a stopped run does not weigh on some temperatures alone.
    finished = [run for run in samples["tempco"] if "error_c" in run.values]
    tables["tempco_statistics.csv"] = statistics_rows(finished)
    tables["tempco_parts.csv"] = parts_rows(finished, readout.load())
    for name in ("tempco_statistics.csv", "tempco_parts.csv"):
        for run in samples["tempco"]:
            if run.source not in sources[name]:
                sources[name].append(run.source)

    tables["limits.csv"] = limit_rows(limits)
    limits = Path(limits).resolve()
    sources["limits.csv"] = [limits.relative_to(ROOT) if limits.is_relative_to(ROOT) else limits]
    for name, rows in tables.items():
        if not rows:
            raise ResultsError(f"no run gives {name}")

    # Tables are written only once every log has been read, so a failed
    # collection leaves the previous set whole.
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    written = []
    for name, rows in tables.items():
        with open(output / name, "w", newline="") as handle:
            handle.write(f'# make results (python -m tsens.results), run "{label}", '
                         f'from {", ".join(str(source) for source in sources[name])}\n')
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(COLUMNS[name])
            writer.writerows(rows)
        written.append(f"wrote       {output / name}, {len(rows)} rows")
    return written + notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tsens.results",
                                     description="Datasheet tables from tempco and trim runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    collecting = commands.add_parser("collect", help="read the run logs, write the CSV tables")
    collecting.add_argument("--signoff", required=True, help="output folder of signoff run")
    collecting.add_argument("--mismatch", required=True, nargs="+", action="extend",
                            help="output folders of make mismatch")
    collecting.add_argument("--run", required=True, help="label of the run, for the titles")
    collecting.add_argument("--output", required=True, help="folder of the CSV tables")
    collecting.add_argument("--limits", default=str(LIMITS_FILE), help="locked limits file")
    arguments = parser.parse_args(argv)

    try:
        notes = collect(arguments.signoff, arguments.mismatch, arguments.run,
                        arguments.output, arguments.limits)
    except (ResultsError, OSError) as error:
        print(f"collect failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
