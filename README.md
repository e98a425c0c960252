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

The table below is from the last whole `signoff run` of signoff/tsens.toml,
on the schematic with estimated wire loads (the current generator is not
drawn yet). Every figure is from transistors unless it says otherwise.

Run: `signoff run signoff/tsens.toml` inside `make check`, by .ci/run on a
clean clone of main at commit 8646e4f beside the specification's lock, with
an empty HOME, 2026-12-24: SIGNOFF OPEN, lock check passed. The first run
at commit 2a4cdd0, away from the lock, gave the same table.

| Row | Limit | Worst (where) | Range over the runs | Status |
|---|---|---|---|---|
| temperature_error | ≤ 2.5 °C | 0.349 °C (fast_hot, at −40 °C) | 0.026 (typical) to 0.349 | met |
| frequency_trimmed | 199.4 to 200.6 kHz | 200.21 kHz (fast_hot) | 199.95 to 200.21; codes 6 (fast_hot), 58, 118 (slow_cold) | met |
| frequency_trimmed_mismatch | 199.4 to 200.6 kHz | 199.59 kHz (typical, sample 1) | 199.59 to 200.40, 20 samples | met |
| supply_change | ≤ 0.4 % | 0.141 % (slow_cold) | 0.093 to 0.141 | met |
| power | ≤ 15 µW | 6.75 µW (typical) | | met |
| disabled_current | ≤ 100 nA | 62.3 nA (fast_hot, 1.32 V, 100 °C) | | met |
| oscillation_typical | 194 to 206 kHz | 199.95 kHz (typical, 27 °C) | | met |
| oscillation_corners | 115 to 350 kHz | 130.59 kHz (slow_cold, 100 °C) | 130.59 to 322.8 | met |
| loop_phase_margin | ≥ 50° | 63.4° (fast_hot, 100 °C) | 63.4 to 100.5 | met |
| loop_startup | ≤ 100 µs | 51.4 µs (slow_cold, −40 °C) | 18.7 to 51.4 | met |
| loop_headroom (project row) | ≥ 80 mV | 99.9 mV (slow_cold, −40 °C) | 99.9 to 799 | met |
| loop_settled_fine (project row) | ≤ 80 µs | 71.4 µs (slow_cold, −40 °C) | 27.7 to 71.4 | met |
| trim_spare (project row) | ≥ 3 % | 3.16 % (slow_cold) | 3.16 to 30.7 | met |
| trim_step (project row) | ≤ 0.58 % | 0.551 % (fast_hot) | 0.318 to 0.551 | met |
| comp_edge (project row) | ≤ 5 ns | 0.6 ns (slow_cold, 100 °C) | 0.2 to 0.6 | met |
| reset_empty (project row) | ≤ 5 mV | 0.94 mV (slow_cold, −40 °C) | 0.48 to 0.94 | met |
| osc_settled, osc_settled_typical, power_settled (project rows) | ±0.01 % | −0.00028 % (slow_cold, −40 °C) | | met |
| temperature_error_stretch | ≤ 1.0 °C | 0.349 °C (fast_hot) | | met |
| power_stretch | ≤ 6 µW | 6.75 µW (typical) | | missed, pending |
| untrimmed_frequency | reported | 199.95 kHz (typical) | 160.18 to 256.58 | measured |
| untrimmed_frequency_mismatch | reported | | 199.39 to 201.40, 20 samples | measured |
| trim_residual | reported | 0.106 % (fast_hot) | −0.023 to 0.106 | measured |
| quantization_step, model_agreement | | | | not built, pending |
| counter rows (bench, X/Z, setup, hold, route) | | | | not built, pending |
| core_area | reported | | | igen not drawn |

The same run's extra benches, which carry no row: V_CAP leakage at fast_hot,
fast-corner code 6, 0.043 % of the 591 nA charging current on average and
0.57 % at worst (switch leakage 0.84 nA); the reference bench at typical
holds FOUT at 0 V and RST at 1.2 V for V_REF of 0 V and 0.2 V; V_REF
rejection at typical: f is 199.84, 199.95 and 200.07 kHz at V_REF −5 %,
nominal and +5 %, a change of 0.116 %; the mirror bench over 20 samples at
typical gives the base-to-master ratio a sigma of 0.09 % and the largest
code step 1.03 to 1.41 LSB. signoff notes that the operating points of
the osc, loop, startup and comp benches converged only through ngspice's
transient fallback; the loop bench takes its operating point from a
start-up transient on purpose, and the others judge only transient
figures or the comp bench's offset sweep. The command benches took 236 to
277 s of CPU for a trim, 425 to 469 s for a supply run and 879 to 899 s for
a temperature run, the longest (run at 2a4cdd0). The whole of .ci/run took
31 minutes of wall time at 8646e4f, and 33 minutes at 2a4cdd0, when the
machine also ran the last mismatch samples below for its first 10 minutes.

### Drawn current generator

igen, the OTA with its bias, the pass device, rsil and the trimmed mirror,
is drawn by layout/igen.py from the kit's device cells, and every converter
row runs on its extracted netlist. The figures below are from
`make extracted` and `signoff run signoff/igen.toml` at @IGENRUN@.

| Item | Value |
|---|---|
| Bounding box | @BOX@ (rows igen_area and core_area, reported) |
| Drawn devices | 2,246 MOS fingers, 80 rsil segments, 5 rhigh, 2 cap_cmim; LVS matches 171 devices and 16 ports |
| Mirror array | 986 units of 0.4u/30u in 62 rows of 16 between dummy fingers, with a dummy row above and below; the rows of each group alternate about the centre, and the remainders share three mixed rows in the middle |
| Cascodes | 970 fingers of 0.4u/2u; each binary leg's cascode beside its steering switches and inverter |
| OTA | input pair and loads interdigitated finger by finger (ABBA) |
| DRC | no violation in the kit's KLayout deck (antenna and density rules not run) |
| Extracted netlist | Magic, capacitance only: the fingers of each group joined into one fingered device (84 MOS), the 80 rsil segments into one device of the same resistance, @WIRING@ of wiring capacitance |
| CPU of one converter run | osc deck cut at 120 us, typical, 27 C: 48.5 s on the schematic, 54.0 s on the extracted core (1.11 times) |

Magic writes every finger as a device of its own. Simulated that way, the
same run did not finish in 526 s. Wider unit fingers were not taken,
because a 6.4 um finger carries 29 % less current per width than the
0.4 um unit and would move the mirror ratio with every corner (design
failures 5.1 and 5.2). The ramp was re-centred from 9.36 to 9.14 pF for
the drawn wiring on IOUT and IBO (design failures 5.3), and the master
curve was refitted to the typical sweep on the extracted core.

### Mismatch at the corners

`make mismatch` was run on the circuits of commit ac414bf (its two
commands, the temperature runs after the master curve of commit e5b5b99),
seed 101, ngspice, 2026-12-24. Every sample oscillated and trimmed into
range, and every sample's temperature error is within 2.5 °C.

| Run | Samples | Result |
|---|---|---|
| trim at slow_cold | 10 | f 199.70 to 200.26 kHz, codes 114 to 125 |
| trim at fast_hot | 10 | f 199.54 to 200.47 kHz, codes 4 to 8 |
| temperature error at typical, −40 to 100 °C | 10 | 0.05 to 0.53 °C; readings at −40 °C with a sigma of 0.35 °C |

A trim took 236 to 420 s of CPU and a temperature run 868 to 1052 s,
on a machine shared with other runs. The untrimmed frequency's sigma over
mismatch at typical, nominal code, is 0.73 % over the 20 samples of seed
101 (comp bench, period at code 58) and 0.28 % over CI's 20 samples of the
default seed. Its parts, from the seed-101 samples: comparator offset,
2.13 mV sigma, 0.53 %; comparator delay, 7.1 ns sigma, 0.14 %; OTA
offset, 0.65 mV sigma (loop bench), 0.16 %; mirror ratio, 0.09 % (mirror
bench); reset width, 2.2 ns sigma, 0.04 %. These add to 0.59 % in root
sum square; the rest was not split. The comparator's offset drifts from
−40 to 100 °C with a sigma of 0.62 mV and a mean of −0.51 mV (comp
bench, 10 samples, seed 101), against 0.9 mV sigma before.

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

## Set-up

The project needs these tools on the PATH: `signoff` (the project's sign-off
command, which runs Magic, Netgen and KLayout's DRC itself), ngspice 45 and
KLayout 0.30 with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3
with numpy, scipy, matplotlib and pytest. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list, signoff/pending.

    make sim        # the converter at typical over -40 to 100 C: f against T and its plot
    make layout     # igen drawn from the kit's cells into build/igen.gds
    make extracted  # its extraction, with each group's fingers joined (build/igen.joined.spice)
    make check      # pytest, the layout and its extraction, then signoff run on each configuration in signoff/
    make mismatch   # outside CI: mismatch trims at slow_cold and fast_hot, temperature error at typical
    make crossings  # outside CI: the shortest benches at the crossings of the ranges

`make master` fits the master curve (tsens/master_curve.json) to the sweep
that `make sim` leaves in build/sweep.csv. `make cases` writes the raw-file
test cases in tests/cases from their generator, and `make layout-figure`
the picture of the layout in doc/figures.

## Layout of the project

| Folder | Content |
|---|---|
| blocks/ | one SPICE subcircuit a block: the current generator igen with its parts vtoi and mirror, ramp, comp, oneshot, and the level tsens above them |
| layout/ | igen.py, which draws igen from the kit's device cells, and figure.py, which pictures a GDS |
| benches/ | ngspice decks, one a bench |
| tsens/ | Python product code: raw files and frequency windows, trim search, readout, command benches, the joining of extracted fingers |
| tests/ | pytest tests, cases written here in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations of the converter and of igen alone, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, outside sign-off |
| doc/ | design review, design failures, crossings, figures |
