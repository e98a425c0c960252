# tsens

tsens is the temperature sensor macro of a passive UHF RFID sense tag on IHP
SG13G2. It is a resistor-based temperature-to-frequency converter with a
one-point trim, built from sg13_lv MOS devices, the kit's rsil resistor and
cap_cmim capacitors, and run from the tag's rectified 1.08 to 1.32 V supply.
FOUT runs at 200 kHz at 27 C after trim and falls by about 0.31 %/K.

A V-to-I loop forces the 0.4 V reference V_REF across an rsil resistor R.
A cascoded PMOS mirror copies (169 + code)/576 of that current into a
9.5 pF timing capacitor. A PMOS-input comparator compares the ramp with the
same V_REF node, and a one-shot, timed by a copy of the loop current
charging a small capacitor up to V_REF, empties the capacitor and emits one
FOUT pulse. The period is

    T = C·V_REF / (k·V_A/R(T)) + t_pulse + t_delay,    V_A = V_REF

so V_REF drops out of the ramp and of the pulse (ratiometric referencing),
the temperature enters through rsil, and only the comparator and logic
delays are not ratiometric.

```
              VDD ─┬──────────────────────┬─────────────────────────────
                   │ master, 576 units    │ base 169 + TRIM[6:0] legs, cascoded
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
clean clone of main at commit a73c38d, 2026-12-23. The commits after it
changed only the pending list and the documents, not a circuit or a bench;
the run at the commit that added this table gave the same figures and
SIGNOFF OPEN. All figures are from the schematic with estimated wire loads.

| Row | Limit | Worst (where) | Range over the runs | Status |
|---|---|---|---|---|
| temperature_error | ≤ 2.5 °C | 1.075 °C (fast_hot, at 100 °C) | 0.027 (typical) to 1.075 | met |
| frequency_trimmed | 199.4 to 200.6 kHz | 200.33 kHz (typical) | 199.79 to 200.33; codes 5 (fast_hot), 58, 118 (slow_cold) | met |
| frequency_trimmed_mismatch | 199.4 to 200.6 kHz | 199.48 kHz (typical, sample 19) | 199.48 to 200.40, 20 samples | met |
| supply_change | ≤ 0.4 % | 0.203 % (slow_cold) | 0.133 to 0.203 | met |
| power | ≤ 15 µW | 6.55 µW (typical) | | met |
| disabled_current | ≤ 100 nA | 44.3 nA (fast_hot, 1.32 V, 100 °C) | | met |
| oscillation_typical | 194 to 206 kHz | 200.33 kHz (typical, 27 °C) | | met |
| oscillation_corners | 115 to 350 kHz | 130.44 kHz (slow_cold, 100 °C) | 130.44 to 325.5 | met |
| loop_phase_margin | ≥ 50° | 53.4° (fast_hot, 100 °C) | 53.4 to 88.0 | met |
| loop_startup | ≤ 100 µs | 55.3 µs (slow_cold, −40 °C) | 20.9 to 55.3 | met |
| loop_headroom (project row) | ≥ 80 mV | 100.5 mV (slow_cold, −40 °C) | 100.5 to 800 | met |
| trim_spare (project row) | ≥ 3 % | 2.96 % (fast_hot) | 2.96 to 30.4 | missed, pending |
| temperature_error_stretch | ≤ 1.0 °C | 1.075 °C (fast_hot) | | missed, pending |
| power_stretch | ≤ 6 µW | 6.55 µW (typical) | | missed, pending |
| untrimmed_frequency | reported | 200.33 kHz (typical) | 160.31 to 257.56 | measured |
| untrimmed_frequency_mismatch | reported | | 188.62 to 208.51, 20 samples | measured |
| trim_residual | reported | 0.164 % (typical) | −0.106 to 0.164 | measured |
| quantization_step, model_agreement | | | | not built, pending |
| counter rows (bench, X/Z, setup, hold, route) | | | | not built, pending |
| core_area | reported | | | igen not drawn |

The same run's extra benches, which carry no row: V_CAP leakage at fast_hot,
fast-corner code, 0.043 % of the 594 nA charging current on average and
0.57 % at worst (switch leakage 0.84 nA); the reference bench at typical
holds FOUT at 0 V and RST at 1.2 V for V_REF of 0 V and 0.2 V; V_REF
rejection at typical: f is 200.27, 200.33 and 200.38 kHz at V_REF −5 %,
nominal and +5 %, a change of 0.056 %. The command benches took 195 to
293 s of CPU for a trim, 328 to 365 s for a supply run and 742 to 774 s
for a temperature run; the whole of .ci/run took 27 minutes of wall time.

The design values that the trim and the readout use are these.

| Quantity | Value |
|---|---|
| Base leg | 169 units |
| Nominal code | 58 |
| Master | 576 units of 0.4u/30u at 3.5 nA |
| Timing capacitor | 9.53 pF of cap_cmim |
| R | rsil 0.5u x 14.3 mm, 200 kohm |
| Reset pulse | about 175 ns at typical, 27 C, ratiometric |
| Supply current by block | mirror with master and charging current 3.63 uA, OTA with its bias branch 1.25 uA, comparator 0.38 uA, one-shot 0.20 uA (a copy of the power bench with one supply a block, ngspice, typical, 27 C, 2026-12-23) |

## Set-up

The project needs these tools on the PATH: `signoff` (the project's sign-off
command), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and
Python 3 with numpy, scipy, matplotlib and pytest. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list, signoff/pending.

    make sim      # the converter at typical over -40 to 100 C: f against T and its plot
    make check    # pytest, then signoff run on each configuration in signoff/

`make master` fits the master curve (tsens/master_curve.json) to the sweep
that `make sim` leaves in build/sweep.csv. `make cases` writes the raw-file
test cases in tests/cases from their generator.

## Layout of the project

| Folder | Content |
|---|---|
| blocks/ | one SPICE subcircuit a block: vtoi, mirror, ramp, comp, oneshot, and the levels igen and tsens |
| benches/ | ngspice decks, one a bench |
| tsens/ | Python product code: raw files and frequency windows, trim search, readout, command benches |
| tests/ | pytest tests, cases written here in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, figures |
