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

RESULTS_TABLE

The design values that the trim and the readout use are these.

| Quantity | Value |
|---|---|
| Base leg | 169 units |
| Nominal code | 58 |
| Master | 576 units of 0.4u/30u at 3.5 nA |
| Timing capacitor | 9.53 pF of cap_cmim |
| R | rsil 0.5u x 14.3 mm, 200 kohm |
| Reset pulse | about 175 ns at typical, 27 C, ratiometric |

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
