# -----------------------------------------------------------------------------
# spice.py  converter transients for the command benches
# -----------------------------------------------------------------------------
"""Build and run whole-converter transients in ngspice.

A run enables the converter from its disabled state, waits for the V-to-I
loop to settle, and then measures one frequency window for each trim code
in its list, with a settling gap after each code change. A trim search
extends one run with the codes it asks for (Transient).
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
SETTLE = 90e-6            # V_A within 0.01 % of its end value (row loop_settled_fine)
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


def converter_deck(corner, code, temp=None, vdd=None, vref=None):
    """Deck text of the converter with TRIM held at code by DC sources.

    The deck has no control section: a Transient drives ngspice through its
    pipe, so that TRIM can be set between windows of one transient.
    """
    sources = []
    for position, bit in enumerate(reversed(range(BITS))):
        level = code_bits(code)[position]
        sources.append(f"vt{bit}  t{bit}s  0  dc {{{level}*vdd}}")
        sources.append(f"rt{bit}  t{bit}s  t{bit}  1k")

    overrides = []
    if temp is not None:
        overrides.append(f".temp {temp}")
    if vdd is not None:
        overrides.append(f".param vdd={vdd}")
    if vref is not None:
        overrides.append(f".param vref={vref}")

    return f"""* converter run at {corner.name}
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
.end
"""


class Transient:
    """One converter transient that grows a window at a time.

    ngspice runs in pipe mode and stops at the end of each window; while it
    waits, the TRIM sources are set to the next code, and the run resumes.
    So a trim search reads every code it needs after one start-up, with a
    settling gap after each change of code. The run's vectors are written to
    run.raw at each stop, and everything ngspice printed to run.log.
    """

    LONGEST = 5e-3            # the transient's nominal end; every run stops before it
    MARK = "@@stopped"

    def __init__(self, corner, label, code, temp=None, vdd=None, vref=None, parts=False):
        self.corner = corner
        self.label = label
        self.probes = PROBES + PART_PROBES if parts else PROBES
        self.supply = vdd if vdd is not None else corner.vdd
        self.code = code
        self.stop = None          # where the transient stands, s
        self.run = Path(corner.directory) / label
        self.run.mkdir(parents=True, exist_ok=True)
        (self.run / "run.sp").write_text(converter_deck(corner, code, temp, vdd, vref))
        self.raw = self.run / "run.raw"
        if self.raw.exists():
            self.raw.unlink()
        self.log = open(self.run / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.run,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self._send(["set mark=stopped", "set num_threads=1", "set filetype=binary",
                    f"save {' '.join(self.probes)}"])

    def _send(self, commands):
        """Send commands, then read ngspice's output up to a mark echoed after them."""
        for command in commands + [f"echo @@$mark"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise SimulationError(f"{self.run}: ngspice ended: "
                                      f"{'; '.join(lines[-3:]) or self.process.poll()}")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        errors = [line.strip() for line in lines
                  if line.lower().lstrip().startswith("error") or "timestep too small" in line]
        if errors:
            raise SimulationError(f"{self.run}: ngspice failed: {'; '.join(errors[:3])}")
        return lines

    def _set_code(self, code):
        commands = []
        for position, bit in enumerate(reversed(range(BITS))):
            level = code_bits(code)[position] * self.supply
            commands.append(f"alter vt{bit} dc = {level:.6g}")
        self._send(commands)
        self.code = code

    def _run_to(self, time):
        commands = [f"stop when time > {time:.9g}"]
        if self.stop is None:
            commands.append(f"tran 5n {self.LONGEST:.9g} 0 100n")
        else:
            commands = ["delete all"] + commands + ["resume"]
        self._send(commands + [f"write run.raw {' '.join(self.probes)}"])
        try:
            wave = read_raw(self.raw)
        except WaveformError as error:
            raise SimulationError(str(error)) from error
        self.stop = float(wave["time"][-1])
        if self.stop < time:
            raise SimulationError(f"{self.run}: the transient ended at {self.stop:.6g} s, "
                                  f"before {time:.6g} s")
        return wave

    def windows(self, codes, window):
        """Run one window at each code; the wave so far and each (code, start, stop)."""
        spans, wave = [], None
        for code in codes:
            if self.stop is None:
                if code != self.code:
                    raise ValueError("the first window runs at the deck's code")
                start = ENABLE_AT + SETTLE
            else:
                if code != self.code:
                    self._set_code(code)
                start = self.stop + GAP
            wave = self._run_to(start + window)
            spans.append((code, start, start + window))
        return wave, spans

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def read_windows(wave, spans, label, supply, minimum_periods, parts):
    """The frequency, and with parts the split of the period, of each window."""
    level = supply / 2
    results = []
    for code, start, stop in spans:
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


def measure(corner, codes, window, label, temp=None, vdd=None, vref=None, minimum_periods=20,
            parts=False):
    """Frequency windows at each code, in one transient of its own.

    With parts, each window also carries the split of its period
    (waveform.period_parts) as its attribute parts.
    """
    with Transient(corner, label, codes[0], temp, vdd, vref, parts) as run:
        wave, spans = run.windows(codes, window)
    return read_windows(wave, spans, label, run.supply, minimum_periods, parts)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
