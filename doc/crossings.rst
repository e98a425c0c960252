Crossings of the specification's ranges
=======================================

The sign-off corners pair slow MOS with slow passives and fast with fast.
The specification's ranges also allow the other pairings, so the shortest
benches were run once at the crossings below, on the schematic, outside CI.
The corners are defined in crossings/tsens.toml, which takes the benches
and rows of the sign-off configuration unchanged, and `make crossings` runs
them without the mismatch samples.

1 Corners
---------

The four crossing corners are listed below. Benches whose rows name a
temperature run at -40 and 100 C; the trim runs at 27 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - rsil and cap_cmim
     - VDD
   * - slow_cold
     - ss
     - wcs
     - 1.08 V
   * - fast_hot_low
     - ff
     - bcs
     - 1.08 V
   * - slow_mos_fast_rc
     - ss
     - bcs
     - 1.32 V
   * - fast_mos_slow_rc
     - ff
     - wcs
     - 1.08 V

2 Results
---------

Every row of the sign-off configuration that these benches carry is met
at every crossing, at -40 and 100 C. The run was `make crossings` on the
circuits of commit ac414bf (unchanged up to 2a4cdd0), ngspice,
2026-12-24. The table gives the figures by corner and temperature.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Phase margin (deg)
     - VG (mV)
     - V_A to 0.01 % (us)
     - Comparator delay (ns)
     - OUT rise (ns)
     - VCAP after reset (mV)
     - f at code 58 (kHz)
     - Window halves (%)
   * - slow_cold, -40 C
     - 100.5
     - 99.9
     - 71.4
     - 70.0
     - 0.4
     - 0.94
     - 201.7
     - -0.0003
   * - slow_cold, 100 C
     - 90.5
     - 367
     - 51.7
     - 120.7
     - 0.6
     - 0.67
     - 130.6
     - -0.0001
   * - fast_hot_low, -40 C
     - 88.6
     - 303
     - 32.4
     - 62.7
     - 0.3
     - 1.03
     - 322.5
     - -0.0002
   * - fast_hot_low, 100 C
     - 63.1
     - 559
     - 28.6
     - 103.3
     - 0.6
     - 0.70
     - 209.4
     - 0.0000
   * - slow_mos_fast_rc, -40 C
     - 89.4
     - 336
     - 36.9
     - 56.1
     - 0.3
     - 0.97
     - 323.7
     - 0.0000
   * - slow_mos_fast_rc, 100 C
     - 63.3
     - 586
     - 33.5
     - 95.3
     - 0.5
     - 0.67
     - 209.4
     - 0.0000
   * - fast_mos_slow_rc, -40 C
     - 102.9
     - 308
     - 56.1
     - 80.6
     - 0.4
     - 0.71
     - 201.4
     - 0.0000
   * - fast_mos_slow_rc, 100 C
     - 91.9
     - 580
     - 40.3
     - 144.8
     - 0.6
     - 0.65
     - 131.0
     - 0.0000

The trim at 27 C and 1.2 V lands as follows (trim bench, same run). The
passives set the code, so each crossing trims like the sign-off corner
with the same passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f (kHz)
     - Trim spare (%)
     - Step (%)
   * - slow_cold
     - 118
     - 199.96
     - 3.16
     - 0.32
   * - fast_hot_low
     - 6
     - 200.21
     - 3.59
     - 0.55
   * - slow_mos_fast_rc
     - 6
     - 200.21
     - 3.59
     - 0.55
   * - fast_mos_slow_rc
     - 118
     - 199.96
     - 3.16
     - 0.33

The one-shot bench at the same corners (`make crossings`, second command)
gave pulses of 111 to 271 ns that empty VCAP to under 1 mV.

The row oscillation_typical is the untrimmed frequency at the nominal code
judged at the typical corner only. At the crossings it reads 160 to
257 kHz, as the sign-off corners with the same passives do, and is not a
miss. The crossings' rows that the comp bench adds, comp_edge and
reset_empty, are at most 0.6 ns and 1.03 mV.
