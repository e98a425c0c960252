# -----------------------------------------------------------------------------
# spice.py  converter transients for the command benches
# -----------------------------------------------------------------------------
"""Build and run whole-converter transients in ngspice.

A run enables the converter from its disabled state, waits for the V-to-I
loop to settle, and then measures one frequency window for each trim code
in its list, with a settling gap after each code change.
"""

import os
import resource
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from tsens.waveform import WaveformError, frequency, period_parts, read_raw, settled

ROOT = Path(__file__).resolve().parent.parent
POWER_UP = 1e-6           # supply ramp from 0 V, so every latch starts resolved
ENABLE_AT = 3e-6          # EN rises after the disabled state has settled
SETTLE = 80e-6            # V_A within 0.01 % of its end value (row loop_settled_fine)
GAP = 16e-6               # after a TRIM change: V_A recovers from the leg switching
BITS = 7
PROBES = ("v(fout)", "v(xdut.va)")
PART_PROBES = ("v(xdut.vcap)", "v(vref)", "v(xdut.cmp)", "v(xdut.rst)")


class SimulationError(Exception):
    """An ngspice run that failed or gave no usable waveform."""


@dataclass(frozen=True)
class Corner:
    name: str
    header: Path
    netlist: Path
    directory: Path
    vdd: float
    temp: float
    vref: float


def corner_from_environment():
    """The corner that signoff hands to a command bench."""
    try:
        environment = os.environ
        return Corner(environment["SIGNOFF_CORNER"],
                      Path(environment["SIGNOFF_HEADER"]),
                      Path(environment["SIGNOFF_NETLIST"]),
                      Path(environment["SIGNOFF_DIR"]),
                      float(environment["SIGNOFF_VDD"]),
                      float(environment["SIGNOFF_TEMP"]),
                      float(environment.get("SIGNOFF_VREF", "0.4")))
    except (KeyError, ValueError) as error:
        raise SimulationError(f"signoff corner not given: {error}") from error


def code_bits(code):
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"trim code {code} outside 0 to {2 ** BITS - 1}")
    return [(code >> bit) & 1 for bit in reversed(range(BITS))]


def converter_deck(corner, codes, window, temp=None, vdd=None, vref=None, probes=PROBES):
    """Deck text and the (code, start, stop) of each window."""
    windows = []
    start = ENABLE_AT + SETTLE
    for index, code in enumerate(codes):
        if index:
            start += GAP
        windows.append((code, start, start + window))
        start += window
    stop = start + 1e-6

    sources = []
    for position, bit in enumerate(reversed(range(BITS))):
        points = []
        for index, (code, begin, _) in enumerate(windows):
            level = code_bits(code)[position]
            change = 0.0 if index == 0 else begin - GAP
            if index:
                points.append(f"{change:.9g} {{{previous}*vdd}}")
                points.append(f"{change + 2e-9:.9g} {{{level}*vdd}}")
            else:
                points.append(f"0 {{{level}*vdd}}")
            previous = level
        sources.append(f"vt{bit}  t{bit}s  0  pwl({' '.join(points)})")
        sources.append(f"rt{bit}  t{bit}s  t{bit}  1k")

    overrides = []
    if temp is not None:
        overrides.append(f".temp {temp}")
    if vdd is not None:
        overrides.append(f".param vdd={vdd}")
    if vref is not None:
        overrides.append(f".param vref={vref}")

    text = f"""* converter run at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {ROOT / 'blocks' / 'tsens.spice'}
{chr(10).join(overrides)}
.options method=gear reltol=2e-4 abstol=1e-14 chgtol=1e-17

vdd   vdd   0     pwl(0 0 {POWER_UP:.9g} {{vdd}})
ven   en0   0     pwl(0 0 {ENABLE_AT:.9g} 0 {ENABLE_AT + 2e-9:.9g} {{vdd}})
ren   en0   en    1k
vref  vr0   0     {{vref}}
rref  vr0   vref  20k
{chr(10).join(sources)}
xdut  vdd 0 vref en t6 t5 t4 t3 t2 t1 t0 fout  tsens
cout  fout  0     50f

.control
set num_threads=1
save {' '.join(probes)}
tran 5n {stop:.9g} 0 100n
set filetype=binary
write run.raw {' '.join(probes)}
.endc
.end
"""
    return text, windows


def run_deck(text, directory, name):
    """Run ngspice on a deck and return its raw file's vectors."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    run = directory / name
    run.mkdir(exist_ok=True)
    (run / "run.sp").write_text(text)
    raw = run / "run.raw"
    if raw.exists():
        raw.unlink()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "timestep too small" in line]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{run}: ngspice failed: {'; '.join(errors[:3]) or result.returncode}")
    try:
        return read_raw(raw)
    except WaveformError as error:
        raise SimulationError(str(error)) from error


def measure(corner, codes, window, label, temp=None, vdd=None, vref=None, minimum_periods=20,
            parts=False):
    """Frequency windows at each code, in one transient.

    With parts, each window also carries the split of its period
    (waveform.period_parts) as its attribute parts.
    """
    probes = PROBES + PART_PROBES if parts else PROBES
    text, windows = converter_deck(corner, codes, window, temp, vdd, vref, probes)
    wave = run_deck(text, corner.directory, label)
    supply = vdd if vdd is not None else corner.vdd
    level = supply / 2
    results = []
    for code, start, stop in windows:
        try:
            result = frequency(wave["time"], wave["v(fout)"], level, start, stop,
                               minimum_periods=minimum_periods)
        except WaveformError as error:
            raise SimulationError(f"{label}, code {code}: {error}") from error
        if not settled(result):
            raise SimulationError(f"{label}, code {code}: window halves differ by "
                                  f"{result.halves_pct:.4f} %, not settled")
        if parts:
            try:
                split = period_parts(wave["time"], wave["v(xdut.vcap)"], wave["v(vref)"],
                                     wave["v(xdut.cmp)"], wave["v(xdut.rst)"], wave["v(xdut.va)"],
                                     supply, start, stop)
            except WaveformError as error:
                raise SimulationError(f"{label}, code {code}: {error}") from error
            result = replace(result, parts=split)
        results.append(result)
    return results


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
