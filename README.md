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
wire loads, unless the row says model or RTL.

- Worst (where): `.ci/run` of commit 72bcbcb on a clean clone, with an
  empty HOME: SIGNOFF PASS on signoff/tsens.toml and signoff/igen.toml,
  53.9 minutes of wall time and 338 minutes of CPU, its middle ten
  minutes beside two osc runs and a start-up run of 10 samples. This is
  over the 45 minutes that CI must stay under; the carry bench, whose row
  starts late, and the longer windows added most of it.
- Mismatch at the corners: `make mismatch` at commit cfe3736 (seed 101),
  on the first drawing of igen, below the table; not yet run on the
  redrawn igen.

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| temperature_error | ≤ 2.5 °C | 0.637 °C (slow_cold, at 100 °C); 0.035 (typical) to 0.637 | met |
| frequency_trimmed | 199.4 to 200.6 kHz | 199.57 kHz (fast_hot, code 6); 199.57 to 199.98 | met |
| frequency_trimmed_mismatch | 199.4 to 200.6 kHz | 199.607 kHz (typical, sample 13); 199.61 to 200.39 over 20 samples | met |
| supply_change | ≤ 0.4 % | 0.1452 % (slow_cold); 0.093 to 0.145 | met |
| power | ≤ 15 µW | 7.23 µW (typical, 1.2 V, 27 °C) | met |
| disabled_current | ≤ 100 nA | 67.95 nA (fast_hot, 1.32 V, 100 °C, worst of codes 0, 58 and 127) | met |
| oscillation_typical | 194 to 206 kHz | 199.95 kHz (typical, 27 °C) | met |
| oscillation_corners | 115 to 350 kHz | 131.45 kHz (slow_cold, 100 °C); 131.45 to 321.5 | met |
| loop_phase_margin | ≥ 50° | 57.99° (fast_hot, 100 °C); 57.99 to 99.52 | met |
| loop_startup, igen_startup | ≤ 100 µs | 58.4 µs (slow_cold, −40 °C); 22.0 to 58.4 | met |
| quantization_step (model) | ≤ 0.2 °C | 0.128 °C (slow_cold, at 100 °C); 0.1274 to 0.1276 | met |
| model_agreement (model against transistors, 27 °C) | ≤ 1 % | 0.0149 % (fast_hot); 0.0075 to 0.0149 | met |
| counter_bench_failures, counter_unknown_outputs (Icarus) | 0 | 0 and 0 | met |
| counter_setup_slack, counter_hold_slack (routed, slow and fast, 5 % derate) | ≥ 0 ns | 414.62 ns and 0.1166 ns | met |
| counter_route_violations | 0 | 0 | met |
| counter_cosim (project row: tcount on the transistor converter, 192 cycles) | ±1 count | +0.008 count | met |
| reference_missing_fout, reference_sag_fout (project rows: V_REF 0 and 0.2 V) | ≤ 100 mV | 0.00084 mV (fast_hot, 100 °C) | met |
| reference_missing_rst, reference_sag_rst (project rows) | ≥ 970 mV | 1080 mV (slow_cold, at its 1.08 V supply) | met |
| reference_low_frequency (project row: V_REF 0.36 V against 0.4 V) | ±0.3 % | −0.179 % (typical, −40 °C); −0.179 to −0.136 | met |
| reference_threshold (project row: detector threshold) | 220 to 340 mV | 249.25 mV (slow_cold, −40 °C); 249.3 to 303.8 | met |
| loop_headroom (project row) | ≥ 80 mV | 101.3 mV (slow_cold, −40 °C) | met |
| loop_settled_fine (project row; windows open 90 µs after EN) | ≤ 90 µs | 78.25 µs (slow_cold, −40 °C); 31.8 to 78.2; 77.3 to 79.4 µs over 10 samples (make mismatch, startup) | met |
| trim_spare (project row) | ≥ 3 % | 3.521 % (slow_cold, code 117); 3.59 % at fast_hot (code 6) | met |
| trim_step (project row) | ≤ 0.58 % | 0.543 % (fast_hot); 0.326 to 0.543 | met |
| comp_edge (project row) | ≤ 5 ns | 0.6 ns (slow_cold, 100 °C) | met |
| reset_empty (project row) | ≤ 5 mV | 1.02 mV (slow_cold, −40 °C) | met |
| osc_settled, osc_settled_typical, power_settled (project rows) | ±0.01 % | −0.00048 % (fast_hot, −40 °C) | met |
| temperature_error_stretch | ≤ 1.0 °C | 0.637 °C (slow_cold) | met |
| power_stretch | ≤ 6 µW | 7.23 µW (typical) | missed, pending |
| untrimmed_frequency | reported | 199.952 kHz (typical, 27 °C); 160.74 to 255.74 over the corners | measured |
| untrimmed_frequency_mismatch | reported | 198.83 to 200.87 kHz over 20 samples | measured |
| trim_code, trim_residual | reported | codes 117, 58 and 6 (slow_cold, typical, fast_hot); −0.215 to −0.011 % | measured |
| trim_carry (project row: step at a carry over one unit's step) | ≤ 1.2 | 1.067 (fast_hot, carry 63); 1.002 to 1.067 at typical and fast_hot | met |
| igen_area_max (project row); core_area, igen_area | ≤ 100,000 µm²; reported | 97,024 µm² (the bounding box of igen) | met |

The power_stretch row is missed and listed in signoff/pending, with the
undrawn ramp, comparator, one-shot and macro. The planted faults (the
Miller resistor, a timing capacitor, a counter window one cycle short,
and a gate contact in igen's layout) are each caught by their row or check.
The extras, which carry no row (`make extras`), ran in the same .ci/run:
V_REF ±5 % moves f by 0.165 % at typical (rejection), the comparator and
V_A noise give a period jitter of 12.7 ns and a count sigma of 0.16
(noise). The datasheet quotes those of CI da66784, with the mirror over
mismatch and the VCAP leakage.

### Drawn current generator

igen, the OTA with its bias, the pass device, rsil and the trimmed mirror,
is drawn by layout/igen.py from the kit's device cells, and every converter
row runs on its extracted netlist. The figures below are from
`make extracted` and `signoff run signoff/igen.toml` in the .ci/run of
commit 72bcbcb (SIGNOFF PASS).

| Item | Value |
|---|---|
| Bounding box | 791.9 × 122.5 µm, 97,024 µm² (project row igen_area_max, at most 100,000; rows igen_area and core_area, reported) |
| Drawn devices | 2,408 MOS fingers, 93 rsil segments, 5 rhigh, 2 cap_cmim; LVS matches 99 devices and 16 ports |
| Mirror array | 986 units of 0.4u/30u in 58 rows of 17, in pairs of rows that share their gate poly, with a dummy finger at both ends of every row and a dummy pair above and below; each group's rows are spread about the centre, and seven mixed rows hold two groups each |
| Cascodes | 0.4u/2u fingers, one a unit: each full row's 17 at its right end; the legs' output and dump cascodes beside their PMOS switches in the device rows |
| OTA | input pair and loads interdigitated finger by finger (ABBA); VG, the first stage's output and the Miller plate on channel tracks of their own |
| Pass device and rsil | the pass device is drawn in the device rows, not beside the master's rows; rsil is 93 serial segments at 0.8 µm pitch in a column beside the array |
| Capacitors | the Miller and V_REF capacitors over the unit array |
| IOUT | 227 fF of wiring, on a track of its own with two empty tracks and a supply on either side |
| DRC | no violation in the kit's KLayout deck (antenna and density rules not run) |
| Extracted netlist | Magic, capacitance only: the fingers of each group joined into one fingered device (91 MOS), the rsil segments into one device of the same resistance, 12.4 pF of wiring capacitance |
| CPU of one converter run | osc deck (280 µs), typical, 27 °C, user time of signoff sim beside a .ci/run: 217 s on the schematic, 235 s on the extracted core (1.08 times) |

The first dense drawing loaded IOUT with 599 fF and the OTA's output with
363 fF on shared tracks, which slowed the converter by 5.3 % and cost the
loop 11 degrees of phase margin at fast_hot (design failures 5.13 and
5.15). The ramp is 9.01 pF, re-centred for IOUT's wiring; the master curve
and the model's parameters are fitted on the redrawn core.

### Mismatch at the corners

`make mismatch` has not yet been run on the redrawn current generator
(commit 72bcbcb). The figures below are of the circuits and the first
drawing of commit cfe3736.

`make mismatch` (seed 101, 10 samples a corner, the extracted core) at
commit cfe3736, the final circuits, against the same run at commit
9f4d6b4, before the comparator was resized, the detector redrawn and the
one-shot's pulse shortened. The error is the reading after the one-point
trim at 27 °C against the master curve at −40, −20, 0, 50, 75 and 100 °C;
each figure is the largest over those temperatures.

| Corner | Worst \|error\|, before → after | \|mean\| + 3σ, before → after | Largest σ, before → after | Trimmed codes, after |
|---|---|---|---|---|
| typical | 0.52 °C (−40 °C) → 0.44 °C (100 °C) | 1.13 °C (−40 °C) → 0.69 °C (100 °C) | 0.36 → 0.23 °C | 57 to 59 |
| slow_cold | 1.36 °C (−40 °C) → 0.55 °C (100 °C) | 2.61 °C (−40 °C) → 0.96 °C (100 °C) | 0.84 → 0.23 °C | 116 to 119 |
| fast_hot | 1.11 °C (100 °C) → 0.51 °C (100 °C) | 1.74 °C (100 °C) → 0.93 °C (100 °C) | 0.52 → 0.24 °C | 5 to 7 |

All 30 samples oscillated, trimmed into range and read every temperature;
the mean plus three sigma is within the 1.0 °C aim at every corner, at
0.96 °C at slow_cold, 100 °C, where the mean is +0.27 °C. The split of
each period (tsens.results: the OTA's offset, the charge, the comparator
and the reset) gives at 100 °C, where the error is largest, a sigma of
0.14 to 0.16 °C for the comparator (0.81 °C at slow_cold, −40 °C
before), 0.09 to 0.12 °C for the charge, 0.10 to 0.12 °C for the OTA and
0.01 to 0.02 °C for the reset. Over mismatch the trim leaves 2.80 to
3.89 % of range at slow_cold and 2.99 to 4.19 % at fast_hot (trim_spare
is judged at the nominal sample). The detector's threshold is 245 to
252 mV at slow_cold and 298 to 306 mV at fast_hot at both ends of the
range, sigma 2.3 to 2.5 mV, and the comparator's delay change from −40 to
100 °C has a sigma of 2.6, 2.3 and 2.7 ns (compdrift bench), against
12.3 ns at slow_cold before. doc/results/tempco_statistics.csv and
tempco_parts.csv hold every corner and temperature (`make results`), and
design failures 2.14, 4.8 and the design review's B6 give the causes.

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
| Timing capacitor | 9.10 pF of cap_cmim, re-centred for the drawn wiring, the comparator's delay and the one-shot's 40 fF |
| R | rsil 0.5u x 14.3 mm, 200 kohm, drawn as 80 serial segments |
| Reset pulse | 180 ns at typical, 27 C, 115 to 270 ns over the corners and temperatures, ratiometric (the model's parameter files, make params of 2026-12-25) |
| Supply current by block | OTA with its bias branch 1.13 uA (loop bench at commit f462d7a), comparator with its bias leg 1.28 uA at -40 C and 0.84 uA at 100 C (comp bench, typical, 2026-12-24), reference detector about 0.28 uA (detector bench, typical, 27 C); the rest of the 6.01 uA of the power row (7.21 uW, the .ci/run of commit da66784) is the mirror with the master and charging current and the one-shot |

### Model and counter

The real-number model (model/tsens_model.sv) takes its parameters from
block benches at each corner, and the counter tcount (rtl/tcount.sv) is
checked around it in Icarus, in ngspice's d_cosim on the transistor
converter, and through the kit's OpenROAD flow. Their figures are from the
.ci/run of commit 72bcbcb, and the datasheet gives them in full.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| model against transistors at 27 °C | 0.0075 % | 0.0145 % | 0.0149 % |
| quantization step, worst from −40 to 100 °C | 0.1274 °C | 0.1276 °C | 0.1275 °C |

The flow places 353 standard cells on a die of 24,361 µm². The logic
bench checks 25 windows with no failure, and the reset test finds no X or
Z on the outputs at 247 CLK edges.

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
