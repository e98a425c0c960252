# -----------------------------------------------------------------------------
# test_model.py  model parameter fit, file and Icarus runs
# -----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from tsens import model
from tsens.readout import MasterCurve

CASES = Path(__file__).parent / "cases" / "model"
TYPICAL = Path(__file__).parent.parent / "model" / "params" / "typical.par"

# ------------------------------------------------------------------ synthetic blocks
# A converter of known parts: C = 10 pF, k = (167 + code) / 225 of 0.8 uA at
# 27 C, 0.4 V reference, a ramp 0.2 % longer than C V / I.
C = 10e-12
VREF = 0.4
EPSILON = 2e-3
OFFSET = 1e-4
CURRENT = {-40.0: 1.0e-6, 0.0: 0.88e-6, 27.0: 0.8e-6, 60.0: 0.73e-6, 100.0: 0.66e-6}
T_RISE, T_FALL, T_PULSE, T_LOGIC = 80e-9, 30e-9, 230e-9, 1e-9


def synthetic_blocks(t_fall=T_FALL):
    igen, ramp, comp, oneshot = {}, {}, {}, {}
    unit = CURRENT[27.0] / 225
    igen[27.0] = {f"trim_{code}": unit * (167 + code) for code in (0, 1, 2, 4, 8, 16, 32, 64)}
    for temp, current in CURRENT.items():
        unit_t = current / 225
        igen.setdefault(temp, {}).update({
            "iout_0": unit_t * 167, "iout_127": unit_t * 294, "iout_58": current,
            "va_offset_v": OFFSET, "iout_ramp_start": current, "iout_ramp_mean": current})
        ramp[temp] = {"slope_v_s": current / C,
                      "ramp_s": C * VREF * (1 + EPSILON) / current, "vref_cross": VREF}
        comp[temp] = {"t_rise_s": T_RISE, "t_fall_s": t_fall, "reset_s": T_PULSE}
        oneshot[temp] = {"t_pulse_s": T_PULSE, "t_logic_s": T_LOGIC, "in_high_s": 450e-9,
                         "vref_detect_v": 0.25}
    igen[-40.0].update({"start_s": 40e-6, "va_end_v": VREF + OFFSET})
    igen[100.0].update({"start_s": 30e-6, "va_end_v": VREF + OFFSET})
    return {"igen": igen, "ramp": ramp, "comp": comp, "oneshot": oneshot}


def test_fit_gives_the_known_period():
    parameters = model.fit(synthetic_blocks(), VREF)
    assert parameters.at("c_total", 27.0) == pytest.approx(C, rel=1e-9)
    assert parameters.at("epsilon", 27.0) == pytest.approx(EPSILON, rel=1e-6)
    assert parameters.k_code(58) == pytest.approx(1.0, rel=1e-12)
    assert parameters.k_code(0) == pytest.approx(167 / 225, rel=1e-12)
    assert parameters.k_code(127) == pytest.approx(294 / 225, rel=1e-12)
    assert parameters.t_start == pytest.approx(40e-6)
    for temp, current in CURRENT.items():
        ramp = C * VREF * (1 + EPSILON) / current
        assert parameters.period(temp, 58, VREF) == pytest.approx(ramp + T_RISE + T_PULSE, rel=1e-9)
    # a higher code charges faster, so the period falls
    assert parameters.period(27.0, 59, VREF) < parameters.period(27.0, 58, VREF)


def test_dead_time_takes_the_longer_reset():
    parameters = model.fit(synthetic_blocks(t_fall=300e-9), VREF)
    assert parameters.dead_time(27.0) == pytest.approx(T_RISE + 300e-9 + T_LOGIC, rel=1e-9)
    parameters = model.fit(synthetic_blocks(), VREF)
    assert parameters.dead_time(27.0) == pytest.approx(T_RISE + T_PULSE, rel=1e-9)


def test_reference_cancels_but_its_offset_does_not():
    parameters = model.fit(synthetic_blocks(), VREF)
    at_bench = parameters.ramp_time(27.0, 58, VREF)
    higher = parameters.ramp_time(27.0, 58, 1.1 * VREF)
    # ramp ~ V_th / V_A = V_REF / (V_REF + offset): a 10 % higher reference
    # shortens the ramp by the offset's share only
    expected = at_bench * (1.1 * VREF / (1.1 * VREF + OFFSET)) / (VREF / (VREF + OFFSET))
    assert higher == pytest.approx(expected, rel=1e-9)
    assert 0 < (higher - at_bench) / at_bench < 2e-4


def test_interpolation_holds_curvature_and_range():
    parameters = model.fit(synthetic_blocks(), VREF)
    # the points themselves
    for temp in CURRENT:
        assert parameters.at("r_ref", temp) == pytest.approx((VREF + OFFSET) / CURRENT[temp], rel=1e-9)
    # held at the ends of the range
    assert parameters.at("r_ref", 150.0) == pytest.approx(parameters.at("r_ref", 100.0))
    assert parameters.at("r_ref", -55.0) == pytest.approx(parameters.at("r_ref", -40.0))
    between = parameters.at("r_ref", 45.0)
    assert parameters.at("r_ref", 27.0) < between < parameters.at("r_ref", 60.0)


def test_fit_refuses_missing_and_unsettled_figures():
    blocks = synthetic_blocks()
    del blocks["comp"][60.0]["t_rise_s"]
    with pytest.raises(model.ModelError, match="t_rise_s at 60"):
        model.fit(blocks, VREF)
    blocks = synthetic_blocks()
    blocks["igen"][100.0]["va_end_v"] = 0.99 * (VREF + OFFSET)
    with pytest.raises(model.ModelError, match="start-up"):
        model.fit(blocks, VREF)
    blocks = synthetic_blocks()
    blocks["oneshot"][27.0]["in_high_s"] = 0.9 * T_PULSE
    with pytest.raises(model.ModelError, match="outlasted"):
        model.fit(blocks, VREF)
    blocks = synthetic_blocks()
    blocks["ramp"][0.0]["slope_v_s"] = -1.0
    with pytest.raises(model.ModelError):
        model.fit(blocks, VREF)


# ------------------------------------------------------------------ block logs
LOG = """Circuit: comparator delay
temp_c = -40
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
crossed             =  4.704032e-06
t_rise_s = 5.9537000000e-08
t_fall_s = 2.1754000000e-08
temp_c = 27
t_rise_s = 7.6887000000e-08
t_fall_s = 2.6869000000e-08
"""


def test_block_log_is_read_by_temperature():
    sections = model.parse_block(LOG)
    assert sections == {-40.0: {"t_rise_s": 5.9537e-08, "t_fall_s": 2.1754e-08},
                        27.0: {"t_rise_s": 7.6887e-08, "t_fall_s": 2.6869e-08}}


@pytest.mark.parametrize("bad, match", [
    (LOG + " meas tran tripped when v(cmp)=6.000000e-01 rise=1 failed!\n", "failed"),
    (LOG + "Error: measure  tripped  when(WHEN) : no such vector as 'v(cmp)'\n", "Error"),
    (LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", "Timestep"),
    (LOG + "t_rise_s = 1.0e-08\n", "twice"),
    (LOG.replace("t_fall_s = 2.6869000000e-08", "t_fall_s = nan"), "finite"),
    ("t_rise_s = 1e-08\n", "before any temperature"),
    ("", "no figures"),
])
def test_block_logs_that_fail(bad, match):
    with pytest.raises(model.ModelError, match=match):
        model.parse_block(bad)


def test_block_deck_carries_corner_and_temperatures(tmp_path):
    corner = model.spice.Corner("typical", tmp_path / "header.spice", tmp_path / "cells.spice",
                                tmp_path, 1.2, 27.0, 0.4)
    for name in model.BLOCKS:
        text = model.block_deck(name, corner)
        lines = text.splitlines()
        assert lines[1] == f".include {tmp_path / 'header.spice'}"
        assert lines[2] == f".include {tmp_path / 'cells.spice'}"
        assert "set temperatures = ( -40 0 27 60 100 )" in text
        assert "set num_threads=1" in text


# ------------------------------------------------------------------ parameter file
def test_parameter_file_round_trip(tmp_path):
    parameters = model.fit(synthetic_blocks(), VREF, header="# generator: test")
    model.save(parameters, tmp_path / "model.par")
    again = model.load(tmp_path / "model.par")
    assert again.header == "# generator: test"
    for temp in (-40.0, 13.0, 27.0, 100.0):
        assert again.period(temp, 58, VREF) == pytest.approx(parameters.period(temp, 58, VREF), rel=1e-9)


def test_committed_parameter_file_reads():
    parameters = model.load(TYPICAL)
    assert parameters.header.startswith("# generator: python -m tsens.model")
    assert 190e3 < 1 / parameters.period(27.0, 58, 0.4) < 210e3


@pytest.mark.parametrize("name, match", [
    ("missing.par", "missing"),
    ("cut.par", "missing"),
    ("garbled.par", "not a number"),
])
def test_parameter_files_that_fail(name, match):
    with pytest.raises(model.ModelError, match=match):
        model.load(CASES / name)


@pytest.mark.parametrize("edit, match", [
    (lambda lines: lines[1:], "comment line"),
    (lambda lines: lines + [lines[5]], "repeated"),
    (lambda lines: lines + ["t_extra 1.0"], "unknown"),
    (lambda lines: lines[:3] + ["k_base"] + lines[4:], "name value"),
    (lambda lines: [line.replace("temp_1        0", "temp_1        -50") for line in lines], "rise"),
])
def test_edited_parameter_files_that_fail(tmp_path, edit, match):
    lines = TYPICAL.read_text().splitlines()
    (tmp_path / "edited.par").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(model.ModelError, match=match):
        model.load(tmp_path / "edited.par")


# ------------------------------------------------------------------ model in Icarus
def test_systemverilog_model_follows_its_equations(tmp_path):
    parameters = model.load(TYPICAL)
    cases = [(58, 27.0), (58, 100.0), (90, -40.0)]
    results = model.run_model(tmp_path, parameters, cases, 1.2, 0.4)
    for result, (code, temp) in zip(results, cases):
        assert result.period_s == pytest.approx(parameters.period(temp, code, 0.4), rel=1e-6)
        # a 20 ms window counts f x 20 ms within a count
        assert abs(result.count - 20e-3 / result.period_s) <= 1.0
        assert not result.overflow


def test_systemverilog_model_holds_fout_low(tmp_path):
    parameters = model.load(TYPICAL)
    detect = parameters.at("v_detect", 27.0)
    runs = {"reference": (1.2, 0.8 * detect), "supply": (0.95 * parameters.vdd_min, 0.4)}
    for name, (vdd, vref) in runs.items():
        (result,) = model.run_model(tmp_path / name, parameters, [(58, 27.0)], vdd, vref)
        assert result.count == 0 and result.edges == 0, name


def test_systemverilog_model_refuses_a_bad_file(tmp_path):
    parameters = model.load(TYPICAL)
    model.run_model(tmp_path, parameters, [(58, 27.0)], 1.2, 0.4)
    shutil.copy(CASES / "cut.par", tmp_path / "model.par")
    result = model.subprocess.run(["vvp", "-n", "quant.vvp", "+cases=cases.txt"], cwd=tmp_path,
                                  capture_output=True, text=True)
    assert result.returncode != 0 and "lacks" in result.stdout + result.stderr


def test_conversion_lines_must_match_their_cases():
    text = ("case code=58 temp=27.000 vdd=1.2000 vref=0.4000 count=3998 overflow=0 "
            "edges=4016 period_ns=5003.014000\ncases done\n")
    (result,) = model.parse_conversions(text, [(58, 27.0)])
    assert result.count == 3998 and result.period_s == pytest.approx(5.003014e-6)
    with pytest.raises(model.ModelError, match="case 59"):
        model.parse_conversions(text, [(59, 27.0)])
    with pytest.raises(model.ModelError, match="1 of 2"):
        model.parse_conversions(text, [(58, 27.0), (58, 30.0)])
    with pytest.raises(model.ModelError):
        model.parse_conversions(text.replace("cases done\n", ""), [(58, 27.0)])


# ------------------------------------------------------------------ figures
def linear_curve(slope):
    """T = 27 + slope (q - 1), q = f(27 C) / f."""
    return MasterCurve((slope, 27.0), 0.5, 1.5, "synthetic")


def test_quantization_step_known_answer():
    curve = linear_curve(320.0)
    step, index = model.quantization_step([3300], 4000, curve)
    # q = 4000 / N, so one count is 320 * 4000 * (1/3300 - 1/3301)
    assert step == pytest.approx(320 * 4000 * (1 / 3300 - 1 / 3301), rel=1e-9)
    assert step == pytest.approx(0.1175, abs=1e-3)


@pytest.mark.parametrize("counts", [[5000, 4000, 3300], [3300, 4000, 5000]])
def test_quantization_step_picks_the_worst_in_either_order(counts):
    step, index = model.quantization_step(counts, 4000, linear_curve(320.0))
    assert counts[index] == 3300
    assert step == pytest.approx(320 * 4000 * (1 / 3300 - 1 / 3301), rel=1e-9)


def test_quantization_step_refuses_empty_counts():
    with pytest.raises(model.ModelError):
        model.quantization_step([], 4000, linear_curve(320.0))
    with pytest.raises(model.ModelError):
        model.quantization_step([0, 4000], 4000, linear_curve(320.0))


def test_error_is_relative_to_the_transistors():
    assert model.error_pct(202e3, 200e3) == pytest.approx(1.0)
    assert model.error_pct(198e3, 200e3) == pytest.approx(1.0)
    assert model.error_pct(200e3, 100e3) == pytest.approx(100.0)
