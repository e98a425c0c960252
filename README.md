# tsens

tsens is the temperature sensor macro of a passive UHF RFID sense tag on IHP
SG13G2. It is a resistor-based temperature-to-frequency converter with a
one-point trim, built from sg13_lv MOS devices, the kit's rsil resistor and
cap_cmim capacitors, and run from the tag's rectified 1.08 to 1.32 V supply.
FOUT runs at 200 kHz at 27 C after trim and falls by about 0.31 %/K.

A V-to-I loop forces the 0.4 V reference V_REF across an rsil resistor R.
A cascoded PMOS mirror copies (167 + code)/576 of that current into a
9.1 pF timing capacitor. A PMOS-input comparator compares the ramp with the
same V_REF node, and a one-shot, timed by a copy of the loop current
charging a small capacitor up to V_REF, empties the capacitor and emits one
FOUT pulse. The period is

    T = C·V_REF / (k·V_A/R(T)) + t_pulse + t_delay,    V_A = V_REF

so V_REF drops out of the ramp and of the pulse (ratiometric referencing),
the temperature enters through rsil, and only the comparator and logic
delays are not ratiometric.

```
              VDD ─┬──────────────────────┬─────────────────────────────
                   │ master, 576 units    │ base 167 + TRIM[6:0] legs, cascoded
          ┌─────┐  │ VX                   │ VCAP
 VREF ─┬─►│ OTA ├─ P  pass device         ├──────────►┌──────┐
  V_A ─┼─►└─────┘  │ V_A              C ══╡   VREF ──►│ comp ├─► one-shot ─┬─► FOUT
       │          rsil 200 kohm     reset ├──◄── RST ─┴──────┘             │
       │           │                      │            ▲                   │
       │          VSS                    VSS           └───────────────────┘
       └── the same VREF node is the comparator threshold
```

## Results

Every figure is from transistors, with igen simulated from its extracted
layout and ramp, comp and oneshot from their schematics with estimated
wire loads, unless the row says model or RTL. Run: `signoff run
signoff/tsens.toml` inside `make check`, by .ci/run on a clean clone of
main at commit CI_RUN beside the specification's lock, with an empty HOME,
2026-12-25; signoff/tsens.toml CI_TSENS and signoff/igen.toml CI_IGEN. The
.ci/run took CI_WALL of wall time and CI_CPU of CPU (each command bench
prints its own, cpu_s). The earlier columns of this table (the schematic,
and the extracted core before the comparator, the detector and the ramp
changed) are in the history of this file; the rows were not rerun on the
schematic.

| Row | Limit | Worst (where); range over the runs | Status |
|---|---|---|---|
ROW_TABLE

The power_stretch row is missed and listed in signoff/pending.
The extra benches, which carry no row (`make extras`: VCAP leakage, V_REF
rejection, the mirror over mismatch and noise), ran in the same .ci/run;
their figures in the datasheet are those of the earlier runs that it
names, on the earlier comparator and ramp.

### Drawn current generator

igen, the OTA with its bias, the pass device, rsil and the trimmed mirror,
is drawn by layout/igen.py from the kit's device cells, and every converter
row runs on its extracted netlist. The figures below are from
`make extracted` and `signoff run signoff/igen.toml` in the CI run at commit
c0dcfd3 (SIGNOFF PASS).

| Item | Value |
|---|---|
| Bounding box | 624.8 × 856.1 µm, 534,894 µm² (rows igen_area and core_area, reported) |
| Drawn devices | 2,246 MOS fingers, 80 rsil segments, 5 rhigh, 2 cap_cmim; LVS matches 171 devices and 16 ports |
| Mirror array | 986 units of 0.4u/30u in 62 rows of 16 between dummy fingers, with a dummy row above and below; the rows of each group alternate about the centre, and the remainders share three mixed rows in the middle |
| Cascodes | 970 fingers of 0.4u/2u; each binary leg's cascode beside its steering switches and inverter |
| OTA | input pair and loads interdigitated finger by finger (ABBA) |
| Pass device and rsil | the pass device is drawn in the OTA's device row, not beside the master, whose 576 units are spread over 36 rows of the array; rsil is 80 serial segments of the kit's cell, 177.455 um each |
| DRC | no violation in the kit's KLayout deck (antenna and density rules not run) |
| Extracted netlist | Magic, capacitance only: the fingers of each group joined into one fingered device (84 MOS), the 80 rsil segments into one device of the same resistance, 17.3 pF of wiring capacitance |
| CPU of one converter run | osc deck cut at 120 us, typical, 27 C: 48.5 s on the schematic, 54.0 s on the extracted core (1.11 times) |

Magic writes every finger as a device of its own. Simulated that way, the
same run was stopped unfinished after 526 s. Wider unit fingers were not taken,
because the 0.4 um unit carries 29 % more current per width than a
6.4 um finger, a ratio that moves with every corner (design
failures 5.1 and 5.2). The ramp was re-centred from 9.36 to 9.14 pF for
the drawn wiring on IOUT and IBO (design failures 5.3), and the master
curve was refitted to the typical sweep on the extracted core.

### Mismatch at the corners

`make mismatch` (seed 101, 10 samples a corner, the extracted core) was run
twice on 2026-12-24: on the circuits of commit 9f4d6b4, before the
comparator was resized and the reference detector redrawn, and on the
final circuits of this table, at commit 6c259ff (the circuits and master
curve of the .ci/run above; commits since then changed benches and text only). The error is the reading
after the one-point trim at 27 °C against the master curve, at each of
−40, −20, 0, 50, 75 and 100 °C; the worst |error| and mean plus three
sigma (|mean| + 3σ) are the largest over those temperatures.

| Corner | Worst \|error\|, before → after | Mean + 3σ, before → after | Largest σ, before → after | Trimmed codes, after |
|---|---|---|---|---|
| typical | 0.52 °C (−40 °C) → 0.47 °C (100 °C) | 1.13 °C (−40 °C) → 0.73 °C (100 °C) | 0.36 → 0.24 °C | 57 to 59 |
| slow_cold | 1.36 °C (−40 °C) → 0.64 °C (100 °C) | 2.61 °C (−40 °C) → 1.11 °C (100 °C) | 0.84 → 0.25 °C | 118 to 120 |
| fast_hot | 1.11 °C (100 °C) → 0.52 °C (100 °C) | 1.74 °C (100 °C) → 0.92 °C (100 °C) | 0.52 → 0.24 °C | 5 to 6 |

All 60 samples oscillated, trimmed into range and read every temperature.
After the change the mean error at 100 °C is +0.001, +0.347 and
+0.209 °C at typical, slow_cold and fast_hot, with a sigma of 0.245, 0.255
and 0.237 °C; every corner is within the 2.5 °C of the specification at
three sigma, and within the 1.0 °C aim at typical and fast_hot but not at
slow_cold, 100 °C (1.11 °C). The tables are doc/results/tempco_statistics.csv
and doc/results/tempco_parts.csv (`make results`).

Each period of each sample was split into its parts (tsens.results, the
table doc/results/tempco_parts.csv): the OTA's offset (V_A against V_REF),
the charge (capacitor, rsil, the mirror's ratio and the leakage on VCAP,
which the split does not separate), the comparator (its offset and delay)
and the reset (the one-shot's pulse and the logic). The comparator's part
was the largest before, with a sigma of 0.81 °C at slow_cold, −40 °C;
after the change it is 0.05 to 0.06 °C at −40 °C and 0.14 to 0.16 °C at
100 °C, beside the charge's 0.12 to 0.15 °C and the OTA's 0.10 to 0.12 °C
at 100 °C, which are now of the same size; the reset's is 0.01 to
0.03 °C. Design failures 2.14 gives the cause and the attempts.
The comparator alone (compdrift bench, the same seed) shows the cut: the
sigma of its delay's change from −40 to 100 °C, its offset included, is
2.6, 2.3 and 2.7 ns at typical, slow_cold and fast_hot, against 5.4,
12.3 and 8.8 ns before. The reference detector's threshold over 10
samples is 245 to 253 mV at slow_cold and 298 to 307 mV at fast_hot at
both ends of the range (detector bench, sigma 2.3 to 2.5 mV), against
129 mV and a sample with no threshold above 0.1 V at fast_hot, 100 °C
before.

### Crossings

`make crossings` runs the loop, startup, comp, osc, trim and one-shot
benches at the crossings of the specification's ranges (ss MOS with fast
passives at 1.32 V, ff MOS with slow passives at 1.08 V, ff at 1.08 V and
100 °C, and slow_cold). Every row that these benches carry is met there.
doc/crossings.rst gives the figures.

The design values that the trim and the readout use are these.

| Quantity | Value |
|---|---|
| Base leg | 167 units |
| Nominal code | 58 |
| Master | 576 units of 0.4u/30u at 3.5 nA |
| Timing capacitor | 9.14 pF of cap_cmim, re-centred for the drawn current generator's wiring |
| R | rsil 0.5u x 14.3 mm, 200 kohm, drawn as 80 serial segments |
| Reset pulse | about 210 ns at typical, 27 C, ratiometric (comp bench) |
| Supply current by block | OTA with its bias branch 1.13 uA (loop bench), comparator with its bias leg 0.82 uA (comp bench), typical, 27 C, 2026-12-23; the rest of the 5.63 uA of the power row is the mirror with the master and charging current and the one-shot |

### Model and counter

The real-number model (model/tsens_model.sv) takes its parameters from
block benches at each corner, and the counter tcount (rtl/tcount.sv) is
checked around it in Icarus, in ngspice's d_cosim on the transistor
converter, and through the kit's OpenROAD flow. Their figures are from the
.ci/run at commit 4ddd647, and the datasheet gives them in full.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| model against transistors at 27 °C | 0.059 % | 0.037 % | 0.055 % |
| quantization step, worst from −40 to 100 °C | 0.124 °C | 0.124 °C | 0.124 °C |

The flow places 353 standard cells on a die of 24,361 µm². The logic
bench checks 24 windows with no failure, and the reset test finds no X or
Z on the outputs at 247 CLK edges. The same .ci/run repeated every analog
figure of the run at c0dcfd3 exactly, ended in SIGNOFF PASS for both
configurations, and took 60 minutes of wall time and 358 minutes of CPU,
its first 24 minutes beside the last of make mismatch's temperature runs.

## Datasheet

doc/datasheet.rst is the macro's datasheet: its technique, pins, operating
conditions, every row of the specification with the run that made it, the
trim procedure and readout on counts, the counter's timing, the model, the
noise estimate, the layout and what is not verified.

## Set-up

The project needs these tools on the PATH: `signoff` (the project's sign-off
command, which runs Magic, Netgen and KLayout's DRC itself), ngspice 45 and
KLayout 0.30 with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3
with numpy, scipy, matplotlib and pytest, and for the counter Icarus
Verilog (iverilog, vvp), Yosys and OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list, signoff/pending.

    make sim        # the converter at typical over -40 to 100 C: f against T and its plot
    make layout     # igen drawn from the kit's cells into build/igen.gds
    make extracted  # its extraction, with each group's fingers joined (build/igen.joined.spice)
    make check      # pytest, the layout and its extraction, then signoff run on each configuration in signoff/
    make mismatch   # outside CI: temperature error over mismatch at the three corners, detector threshold, comparator drift
    make crossings  # outside CI: the shortest benches at the crossings of the ranges

The trim and the readout work on 20 ms count files of four back-to-back
windows at a code (the format is in tsens/counts.py):

    python -m tsens.counts trim FILE              # next codes to read, or the code, residual and stored 27 C reading
    python -m tsens.counts read FILE --stored N   # temperature of each count against the stored reading N

`make params` writes the model's parameter files in model/params/ from
its block benches at the three corners. `make master` fits the master curve (tsens/master_curve.json) to the sweep
that `make sim` leaves in build/sweep.csv. `make cases` writes the raw-file
test cases in tests/cases from their generator, and `make layout-figure`
the picture of the layout in doc/figures.

## Layout of the project

| Folder | Content |
|---|---|
| blocks/ | one SPICE subcircuit a block: the current generator igen with its parts vtoi and mirror, ramp, comp, oneshot, and the level tsens above them |
| layout/ | igen.py, which draws igen from the kit's device cells, and figure.py, which pictures a GDS |
| benches/ | ngspice decks, one a bench, with the model's block benches in benches/model and the counter's Icarus benches in benches/logic |
| tsens/ | Python product code: raw files and frequency windows, trim search, count files and the trim on counts, readout, command benches, the model's parameters and benches, the joining of extracted fingers |
| tests/ | pytest tests, cases written here in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations of the converter and of igen alone, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, outside sign-off |
| model/ | the real-number model, its bench with the counter, and its parameter files of the three corners (written by make params) |
| rtl/ | tcount, the 20 ms counter |
| flow/ | the OpenROAD flow's configuration, SDC and script for tcount |
| doc/ | datasheet, design review, design failures, crossings, results tables and figures |
