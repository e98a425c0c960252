# -----------------------------------------------------------------------------
# plot.py  datasheet figures from bench outputs
# -----------------------------------------------------------------------------
"""Small PNG plots for the datasheet (python3 -m tsens.plot sweep IN OUT)."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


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


def main(argv):
    if len(argv) == 4 and argv[1] == "sweep":
        sweep(argv[2], argv[3])
    elif len(argv) == 5 and argv[1] == "layout":
        layout(argv[2], argv[3], argv[4])
    else:
        print("usage: python3 -m tsens.plot sweep SWEEP.csv OUT.png\n"
              "       python3 -m tsens.plot layout VIEW.png OUT.png TITLE", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
