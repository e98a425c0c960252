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
wire loads, unless the row says model or RTL. A .ci/run of the final
circuits (commit 4cb39c3, on a clean clone with an empty HOME) was started
on 2026-12-25 and had not ended when this section was written, so the
table below is still that of the earlier circuits (the .ci/run at commits
c0dcfd3 and 4ddd647), before the comparator was resized, the reference
detector redrawn and the ramp re-centred; its figures are not those of
the circuits in blocks/. Of the final circuits, the benches run one at a
time give: power 7.26 µW at typical (power bench, 2026-12-25), disabled
current 68.2 nA at fast_hot, code 0 (disabled bench, codes 0, 58 and 127),
comp_edge 0.5 ns and reset_empty 1.05 mV at worst (comp bench at each
corner), the reference rows met at slow_cold and fast_hot, and the
detector's threshold 249 to 303 mV (detector bench), all 2026-12-24;
trim_spare missed, 2.80 % at slow_cold and 2.99 % at fast_hot against 3 %
(trim bench of that .ci/run, read from its run folders; listed in
signoff/pending, design failures 4.8); the nominal temperature error
0.028, 0.353 and 0.211 °C at typical,
slow_cold and fast_hot (the nominal runs of make mismatch, commit 6c259ff).

| Row | Limit | Schematic: worst (where) | Extracted core: worst (where), range | Status |
|---|---|---|---|---|
| temperature_error | ≤ 2.5 °C | 0.331 °C (fast_hot) | 0.347 °C (fast_hot, at −40 °C), 0.025 (typical) to 0.347; run at c0dcfd3 | met |
| frequency_trimmed | 199.4 to 200.6 kHz | 199.68 kHz (slow_cold); codes 2, 53, 111 | 199.7 kHz (slow_cold 27), 199.7 to 200.2 | met |
| frequency_trimmed_mismatch | 199.4 to 200.6 kHz | 200.41 kHz (typical, sample 9), 199.60 to 200.41 | 200.4 kHz (typical 27 sample 13), 199.7 to 200.4 | met |
| supply_change | ≤ 0.4 % | 0.142 % (slow_cold) | 0.1361 % (slow_cold 27), 0.08383 to 0.1361 | met |
| power | ≤ 15 µW | 6.76 µW (typical) | 6.76 µW (typical 27 1.2) | met |
| disabled_current | ≤ 100 nA | 62.3 nA (fast_hot, 1.32 V, 100 °C) | 62.96 nA (fast_hot 100 1.32) | met |
| oscillation_typical | 194 to 206 kHz | 204.41 kHz (typical, 27 °C) | 199.8 kHz (typical 27) | met |
| oscillation_corners | 115 to 350 kHz | 133.52 kHz (slow_cold, 100 °C) | 130.7 kHz (slow_cold 100), 130.7 to 321.6 | met |
| loop_phase_margin | ≥ 50° | 64.1° (fast_hot, 100 °C) | 60.25° (fast_hot 100), 60.25 to 98.92 | met |
| loop_startup | ≤ 100 µs | 51.4 µs (slow_cold, −40 °C) | 58 µs (slow_cold -40), 22.21 to 58 | met |
| loop_headroom (project row) | ≥ 80 mV | 99.9 mV (slow_cold, −40 °C) | 99.93 mV (slow_cold -40), 99.93 to 799.4 | met |
| loop_settled_fine (project row) | ≤ 80 µs | 71.4 µs (slow_cold, −40 °C) | 78.06 µs (slow_cold -40), 32.27 to 78.06 | met |
| trim_spare (project row) | ≥ 3 % | 1.20 % (fast_hot), missed: the ramp is centred for the extracted core | 3.158 % (slow_cold 27), 3.158 to 30.67 | met |
| trim_step (project row) | ≤ 0.58 % | 0.564 % (fast_hot) | 0.5512 % (fast_hot 27), 0.2737 to 0.5512 | met |
| comp_edge (project row) | ≤ 5 ns | 0.6 ns (slow_cold, 100 °C) | 0.6 ns (slow_cold 100), 0.2 to 0.6 | met |
| reset_empty (project row) | ≤ 5 mV | 0.94 mV (slow_cold, −40 °C) | 0.9243 mV (slow_cold -40), 0.5705 to 0.9243 | met |
| osc_settled, osc_settled_typical, power_settled (project rows) | ±0.01 % | −0.00027 % (slow_cold, −40 °C) | 0.0001817 % (slow_cold -40), -0.0001761 to 0.0001817 | met |
| temperature_error_stretch | ≤ 1.0 °C | 0.331 °C (fast_hot) | 0.347 °C (fast_hot); run at c0dcfd3 | met |
| power_stretch | ≤ 6 µW | 6.76 µW (typical) | 6.76 µW (typical 27 1.2) | missed, pending |
| igen_startup (signoff/igen.toml) | ≤ 100 µs | 51.4 µs (loop_startup, same deck) | 58.0 µs (slow_cold −40), 22.2 to 58.0 | met |
| untrimmed_frequency | reported | 204.41 kHz (typical), 163.77 to 262.26 | 199.8 kHz (typical 27), 160.3 to 255.7 | measured |
| untrimmed_frequency_mismatch | reported | 203.83 to 205.89, 20 samples | 200.7 kHz (typical 27 sample 1), 198.5 to 201.2 | measured |
| trim_residual | reported | −0.160 to 0.116 % | -0.1215 % (typical 27), -0.1288 to 0.1022 | measured |
| core_area, igen_area | reported | | 5.349e+05 µm² (the bounding box of igen) | measured |
| quantization_step (model) | ≤ 0.2 °C | | 0.124 °C (slow_cold, at 100 °C); CI at 4ddd647 | met |
| model_agreement (model against transistors, 27 °C) | ≤ 1 % | | 0.059 % (typical); CI at 4ddd647 | met |
| counter_bench_failures, counter_unknown_outputs (Icarus) | 0 | | 0 and 0; CI at 4ddd647 | met |
| counter_setup_slack, counter_hold_slack (routed, slow and fast, 5 % derate) | ≥ 0 ns | | 414.62 ns and 0.1166 ns; CI at 4ddd647 | met |
| counter_route_violations | 0 | | 0; CI at 4ddd647 | met |
| counter_cosim (project row: tcount on the transistor converter, 192 cycles) | ±1 count | | +0.025 count; CI at 4ddd647 | met |

The power_stretch row is missed and listed in signoff/pending.
The extra benches, which carry no row (`make extras`: VCAP leakage, V_REF
rejection, the mirror over mismatch and noise), are quoted in the
datasheet from the earlier runs that it names, on the earlier comparator
and ramp.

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
final circuits, at commit 6c259ff (the circuits and master curve in
blocks/ and tsens/; commits since then changed benches and text only). The error is the reading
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
slow_cold, 100 °C (1.11 °C). The figures are those of tsens.results'
statistics and split (statistics_rows and parts_rows) over the two runs'
logs; `make results` writes them as doc/results/tempco_statistics.csv and
tempco_parts.csv once a whole signoff run of the same circuits is beside
them, which was not yet done.

Each period of each sample was split into its parts (tsens.results): the OTA's offset (V_A against V_REF),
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
| Timing capacitor | 9.10 pF of cap_cmim, re-centred for the drawn wiring, the comparator's delay and the one-shot's 40 fF |
| R | rsil 0.5u x 14.3 mm, 200 kohm, drawn as 80 serial segments |
| Reset pulse | 151 ns at typical, 27 C, 95 to 230 ns over the corners and temperatures, ratiometric (the model's parameter files, make params at commit a56ba4f) |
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
