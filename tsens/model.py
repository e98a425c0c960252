# -----------------------------------------------------------------------------
# model.py  real-number model: block benches, parameters, runs
# -----------------------------------------------------------------------------
"""Parameters of the real-number model, and its two command benches.

The block benches in benches/model/ characterise igen at its pins, the
loaded ramp, the comparator and the one-shot at one corner. Their figures
become the parameter file of model/tsens_model.sv, whose period is

    T = C·V_th·(1 + ε) / (k(code)·I_ref(T)) + t_d,
    t_d = t_rise + max(t_pulse, t_fall + t_logic),
    I_ref = V_A / R_ref(T),   V_A = V_REF + V_offset,   V_th = V_REF.

igen can be seen only at its pins, so k and I_ref are referred to the
nominal code: k(58) = 1 and I_ref is the charging current at code 58,
averaged over the ramp. R_ref is then R over the nominal mirror ratio.

    python -m tsens.model model                  model against the transistors
    python -m tsens.model quant                  quantization of 20 ms counts
    python -m tsens.model params [--output FILE] parameter file only (make params)
"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tsens import readout, spice, trim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
SOURCES = [ROOT / "model" / "tsens_model.sv", ROOT / "rtl" / "tcount.sv",
           ROOT / "model" / "quant_tb.sv"]
BLOCKS = ("igen", "ramp", "comp", "oneshot")

TEMPERATURES = (-40.0, 0.0, 27.0, 60.0, 100.0)
TRIM_TEMPERATURE = 27.0
STARTUP_TEMPERATURES = (-40.0, 100.0)
QUANT_TEMPERATURES = tuple(float(t) for t in range(-40, 101, 5)) + (27.0,)
NOMINAL = 58
BITS = 7
BASE = 167                   # base leg, units
TARGET_HZ = 200e3
VDD_MIN = 1.08               # bottom of the supply range
START_SETTLED = 1e-3         # V_A at the end of the start-up run against its DC value
WORKERS = 2

# Transistor windows: 20 periods at 27 C for the row, 10 at the ends, sized
# from the model's own frequency with 5 % to spare.
PERIODS = {27.0: 20, -40.0: 10, 100.0: 10}
WINDOW_MARGIN = 0.95

TABLE = ("c_total", "epsilon", "r_ref", "v_offset", "t_rise", "t_fall", "t_pulse",
         "t_logic", "v_detect")


class ModelError(Exception):
    """A block run, a fit or a parameter file that the model cannot use."""


def figure(name, value):
    print(f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# block benches
# -----------------------------------------------------------------------------

_ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|timestep too small|no such vector|"
                    r"not available or has zero length|^\s*\.?meas(ure)?\b.*failed|"
                    r"no such command|unable to open", re.I | re.M)
_FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def block_deck(name, corner, temperatures=TEMPERATURES):
    """A block deck with the corner's models and cells and its temperatures."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise ModelError(f"{path}: block bench missing")
    title, _, body = path.read_text().partition("\n")
    words = {
        "temperatures": temperatures,
        "trim_temperature": (TRIM_TEMPERATURE,),
        "startup_temperatures": STARTUP_TEMPERATURES,
    }
    settings = "\n".join(f"set {key} = ( {' '.join(f'{t:g}' for t in values)} )"
                         for key, values in words.items())
    return (f"{title}\n.include {corner.header}\n.include {corner.netlist}\n"
            f".control\n{settings}\n.endc\n{body}")


def parse_block(text, name="block"):
    """{temperature: {figure: value}} from a block bench's log."""
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise ModelError(f"{name}: {'; '.join(errors[:3])}")
    sections = {}
    current = None
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if not match:
            continue
        key, value = match.groups()
        try:
            value = float(value)
        except ValueError as error:
            raise ModelError(f"{name}: {key} is not a number ({value})") from error
        if not math.isfinite(value):
            raise ModelError(f"{name}: {key} is not finite")
        if key == "temp_c":
            current = sections.setdefault(value, {})
            continue
        if current is None:
            raise ModelError(f"{name}: {key} printed before any temperature")
        if key in current:
            raise ModelError(f"{name}: {key} printed twice at {value} C")
        current[key] = value
    if not sections:
        raise ModelError(f"{name}: no figures")
    return sections


def run_block(name, corner, temperatures=TEMPERATURES):
    folder = Path(corner.directory) / f"model_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(block_deck(name, corner, temperatures))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{folder}: ngspice exited with {result.returncode}")
    return parse_block(log, str(folder))


def run_blocks(corner, temperatures=TEMPERATURES):
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run_block, name, corner, temperatures) for name in BLOCKS}
        return {name: future.result() for name, future in futures.items()}


# -----------------------------------------------------------------------------
# parameters
# -----------------------------------------------------------------------------

def k_of_code(k_base, k_bit, code):
    """k(code): the base leg and the legs that the code switches on."""
    return k_base + sum(k_bit[bit] for bit in range(BITS) if (code >> bit) & 1)


@dataclass
class Parameters:
    temperatures: tuple
    table: dict              # name in TABLE: values at the temperatures
    k_base: float
    k_bit: tuple             # bit 0 first
    t_start: float
    vdd_min: float = VDD_MIN
    header: str = "# tsens.model parameters"

    def at(self, name, temp):
        """Lagrange polynomial through the points, temp held to their range."""
        points = np.asarray(self.temperatures, dtype=float)
        values = np.asarray(self.table[name], dtype=float)
        x = min(max(float(temp), points[0]), points[-1])
        total = 0.0
        for j, value in enumerate(values):
            term = value
            for m, point in enumerate(points):
                if m != j:
                    term *= (x - point) / (points[j] - point)
            total += term
        return total

    def k_code(self, code):
        return k_of_code(self.k_base, self.k_bit, code)

    def ramp_time(self, temp, code, vref):
        v_th = vref
        v_a = vref + self.at("v_offset", temp)
        i_ref = v_a / self.at("r_ref", temp)
        return self.at("c_total", temp) * v_th * (1 + self.at("epsilon", temp)) / (self.k_code(code) * i_ref)

    def dead_time(self, temp):
        return self.at("t_rise", temp) + max(self.at("t_pulse", temp),
                                             self.at("t_fall", temp) + self.at("t_logic", temp))

    def period(self, temp, code, vref):
        return self.ramp_time(temp, code, vref) + self.dead_time(temp)


def _need(sections, temp, key, bench):
    try:
        return sections[temp][key]
    except KeyError:
        raise ModelError(f"{bench} bench gave no {key} at {temp:g} C") from None


def fit(blocks, vref, temperatures=TEMPERATURES, header="# tsens.model parameters"):
    """Parameters from the figures of the four block benches."""
    igen, ramp, comp, oneshot = (blocks[name] for name in BLOCKS)

    # k(code) at the trim temperature, referred to the nominal code
    nominal = _need(igen, TRIM_TEMPERATURE, "iout_58", "igen")
    base = _need(igen, TRIM_TEMPERATURE, "trim_0", "igen")
    k_base = base / nominal
    k_bit = tuple((_need(igen, TRIM_TEMPERATURE, f"trim_{1 << bit}", "igen") - base) / nominal
                  for bit in range(BITS))
    k_nominal = k_of_code(k_base, k_bit, NOMINAL)

    table = {name: [] for name in TABLE}
    for temp in temperatures:
        held = _need(igen, temp, "iout_58", "igen")
        charge = _need(igen, temp, "iout_ramp_mean", "igen")
        offset = _need(igen, temp, "va_offset_v", "igen")
        slope = _need(ramp, temp, "slope_v_s", "ramp")
        if not (held > 0 and charge > 0 and slope > 0):
            raise ModelError(f"no charging current or ramp at {temp:g} C")
        c_total = held / slope
        table["c_total"].append(c_total)
        table["epsilon"].append(_need(ramp, temp, "ramp_s", "ramp") * charge / (c_total * vref) - 1)
        table["r_ref"].append((vref + offset) * k_nominal / charge)
        table["v_offset"].append(offset)
        table["t_rise"].append(_need(comp, temp, "t_rise_s", "comp"))
        table["t_fall"].append(_need(comp, temp, "t_fall_s", "comp"))
        pulse = _need(oneshot, temp, "t_pulse_s", "oneshot")
        if pulse >= _need(oneshot, temp, "in_high_s", "oneshot"):
            raise ModelError(f"the one-shot pulse outlasted the held IN at {temp:g} C")
        table["t_pulse"].append(pulse)
        table["t_logic"].append(_need(oneshot, temp, "t_logic_s", "oneshot"))
        table["v_detect"].append(_need(oneshot, temp, "vref_detect_v", "oneshot"))
    for name in ("c_total", "r_ref", "t_rise", "t_fall", "t_pulse", "t_logic", "v_detect"):
        if min(table[name]) <= 0:
            raise ModelError(f"{name} is not positive at every temperature")

    # start-up, the longer of the two ends, from runs that have settled
    starts = []
    for temp in STARTUP_TEMPERATURES:
        settled = vref + _need(igen, temp, "va_offset_v", "igen")
        end = _need(igen, temp, "va_end_v", "igen")
        if abs(end / settled - 1) > START_SETTLED:
            raise ModelError(f"V_A at the end of the start-up run at {temp:g} C is "
                             f"{100 * (end / settled - 1):.3f} % off its settled value")
        starts.append(_need(igen, temp, "start_s", "igen"))
    return Parameters(tuple(temperatures), {k: tuple(v) for k, v in table.items()},
                      k_base, k_bit, max(starts), VDD_MIN, header)


def k_drift_pct(blocks, parameters, temperatures=TEMPERATURES):
    """Worst change of k(0) and k(127) from the trim temperature's, in %."""
    igen = blocks["igen"]
    worst = 0.0
    for temp in temperatures:
        nominal = _need(igen, temp, "iout_58", "igen")
        for code in (0, 127):
            ratio = _need(igen, temp, f"iout_{code}", "igen") / nominal
            worst = max(worst, abs(100 * (ratio / parameters.k_code(code) - 1)))
    return worst


# -----------------------------------------------------------------------------
# parameter file
# -----------------------------------------------------------------------------

def _rows(parameters):
    rows = [("points", len(parameters.temperatures)), ("k_base", parameters.k_base)]
    rows += [(f"k_bit{bit}", value) for bit, value in enumerate(parameters.k_bit)]
    rows += [("t_start", parameters.t_start), ("vdd_min", parameters.vdd_min)]
    for j, temp in enumerate(parameters.temperatures):
        rows.append((f"temp_{j}", temp))
        rows += [(f"{name}_{j}", parameters.table[name][j]) for name in TABLE]
    return rows


def save(parameters, path):
    header = parameters.header if parameters.header.startswith("#") else f"# {parameters.header}"
    lines = [header.splitlines()[0]]
    lines += [f"{name:<14}{value:.10g}" for name, value in _rows(parameters)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def load(path):
    """Read a parameter file; anything missing, repeated or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: parameter file missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ModelError(f"{path}: no comment line naming its generator")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: not a 'name value' line")
        name, text = fields
        if name in values:
            raise ModelError(f"{path}:{number}: {name} repeated")
        try:
            values[name] = float(text)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {name} is not a number") from error
        if not math.isfinite(values[name]):
            raise ModelError(f"{path}:{number}: {name} is not finite")

    def take(name):
        try:
            return values.pop(name)
        except KeyError:
            raise ModelError(f"{path}: {name} missing") from None

    points = take("points")
    if points != int(points) or not 2 <= points <= 16:
        raise ModelError(f"{path}: {points:g} temperature points")
    points = int(points)
    k_base = take("k_base")
    k_bit = tuple(take(f"k_bit{bit}") for bit in range(BITS))
    t_start = take("t_start")
    vdd_min = take("vdd_min")
    temperatures = tuple(take(f"temp_{j}") for j in range(points))
    if any(b <= a for a, b in zip(temperatures, temperatures[1:])):
        raise ModelError(f"{path}: temperatures do not rise")
    table = {name: tuple(take(f"{name}_{j}") for j in range(points)) for name in TABLE}
    if values:
        raise ModelError(f"{path}: unknown names {', '.join(sorted(values))}")
    return Parameters(temperatures, table, k_base, k_bit, t_start, vdd_min, lines[0])


def header_line(corner, command):
    decks = " ".join(f"benches/model/{name}.sp" for name in BLOCKS)
    temps = " ".join(f"{t:g}" for t in TEMPERATURES)
    return (f"# generator: python -m tsens.model {command}, corner {corner.name}, "
            f"VDD {corner.vdd:g} V, decks {decks} at {temps} degC")


def parameters_for(corner, command):
    blocks = run_blocks(corner)
    parameters = fit(blocks, corner.vref, header=header_line(corner, command))
    return parameters, blocks


# -----------------------------------------------------------------------------
# the SystemVerilog model in Icarus
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Conversion:
    code: int
    temp: float
    count: int
    overflow: bool
    edges: int
    period_s: float


_CASE = re.compile(r"^case code=(\d+) temp=(\S+) vdd=(\S+) vref=(\S+) count=(\d+) "
                   r"overflow=([01]) edges=(\d+) period_ns=(\S+)$")


def parse_conversions(text, expected):
    """Results of quant_tb, one a case, in the order of the cases."""
    results = []
    for line in text.splitlines():
        match = _CASE.match(line.strip())
        if match:
            code, temp, _, _, count, overflow, edges, period = match.groups()
            results.append(Conversion(int(code), float(temp), int(count), overflow == "1",
                                      int(edges), float(period) * 1e-9))
    if "cases done" not in text or len(results) != len(expected):
        raise ModelError(f"quant_tb gave {len(results)} of {len(expected)} cases")
    for result, (code, temp) in zip(results, expected):
        if result.code != code or abs(result.temp - temp) > 1e-3:
            raise ModelError(f"quant_tb case {code} at {temp:g} C came back as "
                             f"{result.code} at {result.temp:g} C")
    return results


def run_model(folder, parameters, cases, vdd, vref):
    """One Icarus run of quant_tb over (code, temperature) cases."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    save(parameters, folder / "model.par")
    (folder / "cases.txt").write_text(
        "".join(f"{code} {temp:g} {vdd:g} {vref:g}\n" for code, temp in cases))
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "quant.vvp",
                               *map(str, SOURCES)], cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or "error" in (compiled.stdout + compiled.stderr).lower():
        raise ModelError(f"{folder}: iverilog failed")
    result = subprocess.run(["vvp", "-n", "quant.vvp", "+cases=cases.txt"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "vvp.log").write_text(log)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", log):
        raise ModelError(f"{folder}: quant_tb failed: {log.strip().splitlines()[-1:]}")
    return parse_conversions(log, cases)


# -----------------------------------------------------------------------------
# benches
# -----------------------------------------------------------------------------

def error_pct(model_hz, transistor_hz):
    return 100 * abs(model_hz - transistor_hz) / transistor_hz


def run_model_bench(corner):
    parameters, blocks = parameters_for(corner, "model")
    save(parameters, Path(corner.directory) / "model.par")
    temps = sorted(PERIODS)
    conversions = run_model(Path(corner.directory) / "model_sv", parameters,
                            [(NOMINAL, t) for t in temps], corner.vdd, corner.vref)
    model_hz = {}
    for conversion in conversions:
        if conversion.edges < 2:
            raise ModelError(f"the model gave no FOUT edges at {conversion.temp:g} C")
        model_hz[conversion.temp] = 1 / conversion.period_s

    def transistors(temp):
        periods = PERIODS[temp]
        window = (periods + 1) / (WINDOW_MARGIN * model_hz[temp])
        (result,) = spice.measure(corner, [NOMINAL], window, f"model_{temp:+.0f}",
                                  temp=temp, minimum_periods=periods)
        return result.f_hz

    with ThreadPoolExecutor(WORKERS) as pool:
        transistor_hz = dict(zip(temps, pool.map(transistors, temps)))

    figure("c_pf", parameters.at("c_total", 27.0) * 1e12)
    figure("iout_nominal_ua", parameters.k_code(NOMINAL) * (corner.vref + parameters.at("v_offset", 27.0))
           / parameters.at("r_ref", 27.0) * 1e6)
    figure("td_ns", parameters.dead_time(27.0) * 1e9)
    figure("t_start_us", parameters.t_start * 1e6)
    figure("k_drift_pct", k_drift_pct(blocks, parameters))
    figure("f_khz", model_hz[27.0] / 1e3)
    figure("f_transistor_khz", transistor_hz[27.0] / 1e3)
    figure("f_error_pct", error_pct(model_hz[27.0], transistor_hz[27.0]))
    for temp, label in ((-40.0, "m40"), (100.0, "p100")):
        figure(f"f_{label}_khz", model_hz[temp] / 1e3)
        figure(f"f_transistor_{label}_khz", transistor_hz[temp] / 1e3)
        figure(f"f_error_{label}_pct", error_pct(model_hz[temp], transistor_hz[temp]))


def quantization_step(counts, stored, curve):
    """Worst temperature step of one count, and the index where it occurs."""
    counts = np.asarray(counts, dtype=float)
    if counts.size == 0 or stored <= 0 or np.any(counts <= 0):
        raise ModelError("quantization needs positive counts")
    steps = np.abs(curve.temperature((counts + 1) / stored) - curve.temperature(counts / stored))
    index = int(np.argmax(steps))
    return float(steps[index]), index


def run_quant_bench(corner):
    parameters, _ = parameters_for(corner, "quant")
    save(parameters, Path(corner.directory) / "model.par")
    curve = readout.load()
    calls = []

    def measure(codes):
        calls.append(codes)
        conversions = run_model(Path(corner.directory) / f"trim{len(calls)}", parameters,
                                [(code, TRIM_TEMPERATURE) for code in codes],
                                corner.vdd, corner.vref)
        return [1 / c.period_s if c.edges > 1 else 0.0 for c in conversions]

    result = trim.search(measure, BASE, NOMINAL, TARGET_HZ)
    if not result.in_range:
        raise ModelError(f"the model does not trim to {TARGET_HZ / 1e3:g} kHz")

    cases = [(result.code, temp) for temp in QUANT_TEMPERATURES]
    conversions = run_model(Path(corner.directory) / "quant_sv", parameters, cases,
                            corner.vdd, corner.vref)
    for conversion in conversions:
        if conversion.overflow or conversion.count == 0:
            raise ModelError(f"count {conversion.count} with overflow {int(conversion.overflow)} "
                             f"at {conversion.temp:g} C")
    stored = conversions[-1].count
    sweep = conversions[:-1]
    step, index = quantization_step([c.count for c in sweep], stored, curve)

    figure("step_c", step)
    figure("worst_at_c", sweep[index].temp)
    figure("code", result.code)
    figure("f_khz", result.f_hz / 1e3)
    figure("count_p27", stored)
    figure("count_m40", sweep[0].count)
    figure("count_p100", sweep[-1].count)


def run_params(corner, output=None):
    """The parameter file alone, by default model.par in the corner's folder."""
    output = Path(output) if output else Path(corner.directory) / "model.par"
    parameters, _ = parameters_for(corner, "params (make params)")
    save(parameters, output)
    figure("f_khz", 1 / parameters.period(TRIM_TEMPERATURE, NOMINAL, corner.vref) / 1e3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=["model", "quant", "params"])
    parser.add_argument("--output", help="params: parameter file to write, by default "
                        "model.par in the corner's folder")
    arguments = parser.parse_args(argv)
    start = spice.cpu_seconds()
    try:
        corner = spice.corner_from_environment()
        if arguments.bench == "model":
            run_model_bench(corner)
        elif arguments.bench == "quant":
            run_quant_bench(corner)
        else:
            run_params(corner, arguments.output)
    except (ModelError, spice.SimulationError, trim.TrimError, readout.ReadoutError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    figure("cpu_s", spice.cpu_seconds() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
