# -----------------------------------------------------------------------------
# plot.py  datasheet figures from bench outputs
# -----------------------------------------------------------------------------
"""Small PNG plots for the datasheet (python3 -m tsens.plot sweep IN OUT)."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

SIZE = (4.5, 3.0)
DPI = 100
SOURCE = "transistors (extracted core)"
COLORS = {"typical": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
OTHER_COLORS = ("tab:purple", "tab:orange", "tab:brown", "tab:olive")
HEADER = re.compile(r'# make results \(python -m tsens\.results\), run "([^"]+)", from .+')
COLUMNS = {
    "tempco_corners.csv":  ["corner", "temp_c", "f_khz", "read_c", "error_c", "complete"],
    "tempco_mismatch.csv": ["corner", "sample", "temp_c", "f_khz", "read_c", "error_c", "complete"],
    "trim_mismatch.csv":   ["corner", "sample", "f_untrimmed_khz", "code", "f_khz", "residual_pct",
                            "complete"],
    "limits.csv":          ["row", "min", "max", "unit"],
}


def sweep(source, target):
    with open(source) as handle:
        lines = list(csv.reader(handle))
    corner, code = lines[0][1], lines[0][3]
    temperatures = [float(row[0]) for row in lines[2:]]
    frequencies = [float(row[1]) / 1e3 for row in lines[2:]]
    for temp, f in zip(temperatures, frequencies):
        print(f"{temp:6.1f} C  {f:8.3f} kHz")
    figure, axis = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    axis.plot(temperatures, frequencies, "o-", color="tab:blue")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("FOUT frequency (kHz)")
    axis.set_title(f"make sim: transistors, {corner}, code {code}", fontsize=9)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(target)


def layout(source, target, title):
    image = plt.imread(source)
    height, width = image.shape[:2]
    figure = plt.figure(figsize=(width / 100, height / 100 + 0.3), dpi=100)
    axis = figure.add_axes([0, 0, 1, height / (height + 30)])
    axis.imshow(image)
    axis.axis("off")
    figure.suptitle(title, fontsize=9, y=0.995)
    figure.savefig(target)


# -----------------------------------------------------------------------------
# Datasheet figures from the tables of make results
# -----------------------------------------------------------------------------
class TableError(Exception):
    """A results table that cannot be read as a whole."""


def read_table(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise TableError(f"{path}: missing, run make results first")
    lines = path.read_text().splitlines()
    match = HEADER.fullmatch(lines[0]) if lines else None
    if not match:
        raise TableError(f"{path}:1: not the comment line of make results")
    reader = csv.reader(lines[1:])
    if next(reader, None) != COLUMNS[name]:
        raise TableError(f"{path}:2: columns are not {','.join(COLUMNS[name])}")
    rows = []
    for number, fields in enumerate(reader, start=3):
        if len(fields) != len(COLUMNS[name]):
            raise TableError(f"{path}:{number}: {len(fields)} fields")
        rows.append(dict(zip(COLUMNS[name], fields)))
    if not rows:
        raise TableError(f"{path}: no rows")
    return match[1], rows


def value(row, name):
    text = row[name]
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise TableError(f"{name} is not a number: {text!r}") from None


def color(corner, corners):
    if corner in COLORS:
        return COLORS[corner]
    others = [c for c in corners if c not in COLORS]
    return OTHER_COLORS[others.index(corner) % len(OTHER_COLORS)]


def corners_of(rows):
    return list(dict.fromkeys(row["corner"] for row in rows))


def new_figure(subject, label, panels=1):
    figure, axes = plt.subplots(1, panels, figsize=SIZE, dpi=DPI, layout="constrained")
    figure.suptitle(f"{subject}, {SOURCE}\n{label}", fontsize=8)
    for axis in axes if panels > 1 else [axes]:
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.4)
    return figure, axes


def error_limit(folder):
    _, rows = read_table(folder, "limits.csv")
    (row,) = [row for row in rows if row["row"] == "temperature_error"]
    limit = value(row, "max")
    if limit is None or row["unit"] != "degC":
        raise TableError("limits.csv: temperature_error has no maximum in degC")
    return limit


def draw_limit(axis, limit, errors):
    for sign in (1, -1):
        axis.axhline(sign * limit, color="black", linestyle="-.", linewidth=0.8,
                     label=f"limit ±{limit:g} °C" if sign > 0 else None)
    reach = max([1.2 * limit] + [1.1 * abs(error) for error in errors])
    axis.set_ylim(-reach, reach)


def tempco_series(rows, key):
    """Points (temp, f, error) of each run, with whether it finished."""
    series = {}
    for row in rows:
        points, complete = series.setdefault(key(row), ([], row["complete"] == "1"))
        if row["temp_c"] != "":
            points.append((value(row, "temp_c"), value(row, "f_khz"), value(row, "error_c")))
    return series


def frequency_corners(rows, label, target):
    figure, axis = new_figure("FOUT after trim at 27 °C", label)
    corners = corners_of(rows)
    for corner, (points, complete) in tempco_series(rows, lambda row: row["corner"]).items():
        temps, frequencies, _ = zip(*points)
        axis.plot(temps, frequencies, "o-" if complete else "o--", markersize=3,
                  color=color(corner, corners),
                  label=corner if complete else f"{corner}, stopped early")
    axis.set_xlabel("temperature (°C)", fontsize=8)
    axis.set_ylabel("FOUT frequency (kHz)", fontsize=8)
    axis.legend(fontsize=7)
    figure.savefig(target)


def error_corners(rows, limit, label, target):
    figure, axis = new_figure("Error after trim at 27 °C", label)
    corners = corners_of(rows)
    errors = []
    for corner, (points, complete) in tempco_series(rows, lambda row: row["corner"]).items():
        temps, _, error = zip(*points)
        errors += error
        axis.plot(temps, error, "o-" if complete else "o--", markersize=3,
                  color=color(corner, corners),
                  label=corner if complete else f"{corner}, stopped early")
    draw_limit(axis, limit, errors)
    axis.set_xlabel("temperature (°C)", fontsize=8)
    axis.set_ylabel("read − true (°C)", fontsize=8)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.savefig(target)


def error_mismatch(rows, limit, label, target):
    corners = corners_of(rows)
    where = f" at {corners[0]}" if len(corners) == 1 else ""
    figure, axis = new_figure(f"Error after trim over mismatch{where}", label)
    series = tempco_series(rows, lambda row: (row["corner"], row["sample"]))
    errors = []
    finished = stopped = unread = 0
    for (corner, _), (points, complete) in series.items():
        if not points:
            unread += 1
            continue
        temps, _, error = zip(*points)
        errors += error
        line = "-" if complete else "--"
        axis.plot(temps, error, line, marker="o", markersize=2.5, linewidth=1,
                  color=color(corner, corners), alpha=0.8)
        if complete:
            finished += 1
        else:
            stopped += 1
            axis.plot(temps[-1], error[-1], "x", color="black", markersize=5)
    draw_limit(axis, limit, errors)

    handles = [Line2D([], [], color="black", linestyle="-.", linewidth=0.8,
                      label=f"limit ±{limit:g} °C"),
               Line2D([], [], color="gray", linestyle="-", label=f"complete, {finished} samples")]
    if stopped:
        handles.append(Line2D([], [], color="gray", linestyle="--", marker="x",
                              markeredgecolor="black",
                              label=f"stopped early at ×, {stopped} samples"))
    if unread:
        handles.append(Line2D([], [], linestyle="none",
                              label=f"stopped before any reading, {unread} samples"))
    if len(corners) > 1:
        handles += [Line2D([], [], color=color(corner, corners), label=corner) for corner in corners]
    axis.legend(handles=handles, fontsize=6.5, loc="upper right", framealpha=0.9)
    axis.set_xlabel("temperature (°C)", fontsize=8)
    axis.set_ylabel("read − true (°C)", fontsize=8)
    axis.set_xlim(-45, 105)
    figure.savefig(target)


def trim_mismatch(rows, label, target):
    figure, (spread, codes) = new_figure("Trim at 27 °C over mismatch", label, panels=2)
    corners = corners_of(rows)
    incomplete = 0
    means = []
    for position, corner in enumerate(corners):
        done = [row for row in rows if row["corner"] == corner and row["complete"] == "1"]
        incomplete += sum(1 for row in rows if row["corner"] == corner) - len(done)
        if not done:
            means.append(None)
            continue
        untrimmed = [value(row, "f_untrimmed_khz") for row in done]
        mean = sum(untrimmed) / len(untrimmed)

        # Samples are spread across the slot in file order, so equal codes stay apart.
        offsets = [0.0] if len(done) == 1 else \
            [0.5 * (k / (len(done) - 1) - 0.5) for k in range(len(done))]
        x = [position + offset for offset in offsets]
        spread.plot(x, [100 * (f / mean - 1) for f in untrimmed], "o", markersize=2.5,
                    color=color(corner, corners))
        codes.plot(x, [value(row, "code") for row in done], "o", markersize=2.5,
                   color=color(corner, corners))
        means.append(mean)

    spread.set_ylabel("untrimmed f − its mean (%)", fontsize=8)
    codes.set_ylabel("trim code", fontsize=8)
    codes.set_ylim(-4, 131)
    for axis in (spread, codes):
        axis.set_xticks(range(len(corners)))
        axis.set_xlim(-0.6, len(corners) - 0.4)
    spread.set_xticklabels([corner if mean is None else f"{corner}\n{mean:.1f} kHz"
                            for corner, mean in zip(corners, means)], fontsize=6.5)
    counts = [sum(1 for row in rows if row["corner"] == corner and row["complete"] == "1")
              for corner in corners]
    codes.set_xticklabels([f"{corner}\nn = {count}" for corner, count in zip(corners, counts)],
                          fontsize=6.5)
    if incomplete:
        codes.text(0.02, 0.5, f"{incomplete} samples without a trim result",
                   transform=codes.transAxes, fontsize=6.5)
    figure.savefig(target)


def datasheet(source, target):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    limit = error_limit(source)
    label, rows = read_table(source, "tempco_corners.csv")
    frequency_corners(rows, label, target / "frequency_corners.png")
    error_corners(rows, limit, label, target / "error_corners.png")
    label, rows = read_table(source, "tempco_mismatch.csv")
    error_mismatch(rows, limit, label, target / "error_mismatch.png")
    label, rows = read_table(source, "trim_mismatch.csv")
    trim_mismatch(rows, label, target / "trim_mismatch.png")
    for name in ("frequency_corners", "error_corners", "error_mismatch", "trim_mismatch"):
        print(f"wrote {target / name}.png, {(target / name).with_suffix('.png').stat().st_size} bytes")


def main(argv):
    if len(argv) == 4 and argv[1] == "sweep":
        sweep(argv[2], argv[3])
    elif len(argv) == 5 and argv[1] == "layout":
        layout(argv[2], argv[3], argv[4])
    elif len(argv) == 4 and argv[1] == "datasheet":
        try:
            datasheet(argv[2], argv[3])
        except TableError as error:
            print(f"datasheet failed: {error}", file=sys.stderr)
            return 1
    else:
        print("usage: python3 -m tsens.plot sweep SWEEP.csv OUT.png\n"
              "       python3 -m tsens.plot layout VIEW.png OUT.png TITLE\n"
              "       python3 -m tsens.plot datasheet RESULTS_DIR FIGURES_DIR", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
