# -----------------------------------------------------------------------------
# test_results.py  collection of tempco and trim logs
# -----------------------------------------------------------------------------
import csv
import math
import shutil

import numpy as np
import pytest

from tsens import plot, results

LABEL = "test run"
CORNERS = ("typical", "slow_cold", "fast_hot")
TEMPERATURES = (-40, -20, 0, 50, 75, 100)
TRIM = ["f_khz = 200.1", "f_untrimmed_khz = 204.3", "code = 52", "residual_pct = 0.05"]


def parts_lines(name, comp=80.0):
    return [f"ramp_{name}_ns = 5000", f"comp_{name}_ns = {comp:g}", f"reset_{name}_ns = 200",
            f"va_{name}_ppm = 0"]


def tempco_log(offset, last=None, hot_comp=80.0):
    """Tempco log whose reading at every temperature is off by offset, with
    the period's parts; the comparator's part at 100 C is hot_comp."""
    lines = list(TRIM) + parts_lines("p27")
    for temp in TEMPERATURES:
        name = f"{'m' if temp < 0 else 'p'}{abs(temp)}"
        lines.append(f"f_{name}_khz = {200.1 * (1 - 0.0031 * (temp - 27)):.6g}")
        if last == temp:
            return lines
        lines.append(f"read_{name}_c = {temp + offset:.6g}")
        lines += parts_lines(name, hot_comp if temp == 100 else 80.0)
    return lines + [f"error_c = {abs(offset):.6g}", "worst_at_c = -40", "cpu_s = 900"]


def write_run(out, bench, name, lines, cells="* The cells\n* igen, extracted by the project\n"):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(line + "\n" for line in lines))
    (folder / "cells.spice").write_text(cells)
    return folder


@pytest.fixture()
def folders(tmp_path):
    signoff, mismatch = tmp_path / "signoff", tmp_path / "mismatch"
    for corner in CORNERS:
        write_run(signoff, "tempco", f"{corner}_vdd_1.2", tempco_log(0.25))
        write_run(signoff, "trim", f"{corner}_temp_27", TRIM)
    write_run(signoff, "trim", "typical_temp_27_sample_1", TRIM)
    write_run(mismatch, "tempco", "typical_sample_1010001", tempco_log(-0.5))
    write_run(mismatch, "tempco", "typical_sample_1010004", tempco_log(0.3, hot_comp=90.0))
    write_run(mismatch, "tempco", "typical_sample_1010002", tempco_log(0.1, last=50))
    write_run(mismatch, "tempco", "typical_sample_1010003", [])
    write_run(mismatch, "tempco", "typical_vdd_1.2", tempco_log(0.3, last=0))
    return signoff, mismatch, tmp_path / "results"


def collect(folders):
    signoff, mismatch, output = folders
    return results.main(["collect", "--signoff", str(signoff), "--mismatch", str(mismatch),
                         "--run", LABEL, "--output", str(output)])


def table(output, name):
    lines = (output / name).read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


def test_known_answer(folders, capsys):
    assert collect(folders) == 0
    signoff, mismatch, output = folders

    header, rows = table(output, "tempco_corners.csv")
    assert header.startswith("# make results")
    assert f'run "{LABEL}"' in header and str(signoff) in header
    assert len(rows) == 3 * 7
    at = {(row["corner"], float(row["temp_c"])): row for row in rows}
    assert float(at["slow_cold", -40]["error_c"]) == pytest.approx(0.25)
    assert float(at["fast_hot", 27]["error_c"]) == 0
    assert float(at["typical", 100]["f_khz"]) == pytest.approx(200.1 * (1 - 0.0031 * 73), rel=1e-5)
    assert {row["complete"] for row in rows} == {"1"}

    _, rows = table(output, "trim_mismatch.csv")
    assert rows == [{"corner": "typical", "sample": "1", "f_untrimmed_khz": "204.3", "code": "52",
                     "f_khz": "200.1", "residual_pct": "0.05", "complete": "1"}]
    _, rows = table(output, "limits.csv")
    assert rows[0]["row"] == "temperature_error" and float(rows[0]["max"]) == 2.5

    # the nominal run inside the mismatch folder is listed, not used
    assert "not used    tempco typical in" in capsys.readouterr().out


def test_statistics_and_split(folders):
    assert collect(folders) == 0
    output = folders[2]

    # two finished samples read -0.5 and +0.3 C off at every temperature;
    # the stopped ones are left out
    _, rows = table(output, "tempco_statistics.csv")
    at = {(row["corner"], row["temp_c"]): row for row in rows}
    assert len(rows) == 6 + 1
    for key in [("typical", "-40"), ("typical", "100"), ("typical", "worst")]:
        row = at[key]
        assert row["samples"] == "2"
        assert float(row["worst_abs_c"]) == pytest.approx(0.5)
        assert float(row["mean_c"]) == pytest.approx(-0.1)
        assert float(row["sigma_c"]) == pytest.approx(0.8 / 2 ** 0.5, rel=1e-5)
        assert float(row["mean_plus_3sigma_c"]) == pytest.approx(0.1 + 3 * 0.8 / 2 ** 0.5, rel=1e-5)

    # only the comparator's part at 100 C differs between the samples, by
    # 10 ns, and it takes the reset's share of the shared term with it
    _, rows = table(output, "tempco_parts.csv")
    parts = {(row["temp_c"], row["part"]): row for row in rows}
    assert len(rows) == 6 * 4
    for temp in ("-40", "-20", "0", "50", "75"):
        assert {float(parts[temp, part]["sigma_c"]) for part in results.PARTS} == {0.0}
    assert float(parts["100", "ota"]["sigma_c"]) == 0 == float(parts["100", "charge"]["sigma_c"])
    curve = results.readout.load()
    q = 200.1 / (200.1 * (1 - 0.0031 * 73))
    gain = float(np.polyval(np.polyder(curve.coefficients), q - 1)) * q
    comp = math.log1p(290 / 5000) * 90 / 290 - math.log1p(280 / 5000) * 80 / 280
    assert float(parts["100", "comp"]["sigma_c"]) == pytest.approx(
        abs(gain * comp) / 2 ** 0.5, rel=1e-4)
    assert parts["100", "comp"]["worst_sample"] == "1010001"
    assert float(parts["100", "comp"]["in_worst_sample_c"]) == pytest.approx(-gain * comp / 2,
                                                                            rel=1e-4)


def test_incomplete_run_is_flagged(folders, capsys):
    assert collect(folders) == 0
    out = capsys.readouterr().out
    _, rows = table(folders[2], "tempco_mismatch.csv")

    finished = [row for row in rows if row["sample"] == "1010001"]
    assert len(finished) == 7 and {row["complete"] for row in finished} == {"1"}

    # stopped after the frequency at 50 C: the point without its reading is left out
    stopped = [row for row in rows if row["sample"] == "1010002"]
    assert [float(row["temp_c"]) for row in stopped] == [-40, -20, 0, 27]
    assert {row["complete"] for row in stopped} == {"0"}
    assert "incomplete  tempco typical sample 1010002, readings up to 27 C" in out

    (empty,) = [row for row in rows if row["sample"] == "1010003"]
    assert empty["temp_c"] == "" and empty["complete"] == "0"
    assert "incomplete  tempco typical sample 1010003, no reading" in out


@pytest.mark.parametrize("line, message", [
    ("read_m40_c -39.7", "not a 'name = value' line"),
    ("tempco failed: no oscillation", "not a 'name = value' line"),
    ("", "not a 'name = value' line"),
    ("read_m40_c = -39,7", "is not a number"),
    ("read_m40_c = nan", "is not a number"),
    ("f_khz = 200.1", "given twice"),
])
def test_bad_line_fails(folders, capsys, line, message):
    signoff = folders[0]
    log = signoff / "spec" / "tempco" / "fast_hot_vdd_1.2" / "command.log"
    number = len(log.read_text().splitlines()) + 1
    log.write_text(log.read_text() + line + "\n")
    assert collect(folders) == 1
    error = capsys.readouterr().err
    assert message in error and f"{log}:{number}:" in error
    assert not folders[2].exists()


def test_code_out_of_range_fails(folders, capsys):
    write_run(folders[1], "trim", "slow_cold_temp_27_sample_1010001", TRIM[:2] + ["code = 130"])
    assert collect(folders) == 1
    assert "code 130 is not a trim code" in capsys.readouterr().err


def test_missing_folder_fails(folders, capsys):
    signoff, _, output = folders
    assert results.main(["collect", "--signoff", str(signoff), "--mismatch",
                         str(signoff.parent / "nowhere"), "--run", LABEL,
                         "--output", str(output)]) == 1
    assert "nowhere: no spec folder" in capsys.readouterr().err


def test_missing_corner_fails(folders, capsys):
    shutil.rmtree(folders[0] / "spec" / "trim" / "fast_hot_temp_27")
    assert collect(folders) == 1
    assert "no trim run at corner fast_hot" in capsys.readouterr().err


def test_unknown_run_folder_fails(folders, capsys):
    write_run(folders[1], "tempco", "typical_sample_x", [])
    assert collect(folders) == 1
    assert "not a run folder name" in capsys.readouterr().err


def test_schematic_run_fails(folders, capsys):
    write_run(folders[1], "trim", "fast_hot_temp_27_sample_1010001", TRIM, cells="* The cells\n")
    assert collect(folders) == 1
    assert "not the extracted netlist" in capsys.readouterr().err


def test_figures_from_the_tables(folders, tmp_path):
    assert collect(folders) == 0
    figures = tmp_path / "figures"
    assert plot.main(["plot", "datasheet", str(folders[2]), str(figures)]) == 0
    for name in ("frequency_corners", "error_corners", "error_mismatch", "trim_mismatch"):
        size = (figures / f"{name}.png").stat().st_size
        assert 0 < size < 60e3
