Design review of the plan
=========================

Each finding below is a failing case found by reading the plan against
the requirements before design work, worked through on paper, without
simulation. The table gives its severity, the fix taken into the design (or
the reason for none), and the test or run that covers it.

1 Findings of the first review
------------------------------

The first review found seven serious and ten minor faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim search predicts the code from f proportional to k, ignores
       t_d, and lands one or two codes low at slow_cold, below 199.4 kHz.
     - serious
     - The search fits T = A/(B + code) + t_d to two readings, steps until
       the error changes sign and keeps the nearest code.
     - trim bench at every corner; unit test on a synthetic T(code) whose
       proportional prediction misses
   * - S2
     - The design centre leaves out t_d and the capacitance on VCAP, so the
       nominal code misses 194 kHz at typical and slow_cold runs out of codes.
     - serious
     - The capacitor is sized with the measured t_d and the VCAP loads, RST
       clamps the comparator's inner nodes, and base and nominal code are set
       from the first typical run.
     - osc bench at typical; trim codes printed at every corner
   * - S3
     - A fast reset switch leaks 3 to 50 nA at fast_hot, and floating off legs
       add code-dependent leakage of the other sign.
     - serious
     - The reset switch is two short NMOS in series, the reset pulse lasts at
       least 100 ns, and off legs are steered to a dump node near mid-ramp.
     - leakage bench at fast_hot; temperature_error at fast_hot
   * - S4
     - The OTA drives every gate of the array, and the pass device's gain puts
       the Miller zero on the crossover.
     - serious
     - The OTA drives only the pass device. A diode master (through its
       cascode) feeds the array. The Miller zero is nulled by a resistor.
     - loop bench with the whole array on VX; startup bench
   * - S5
     - Frequency windows opened before the loop had settled read low alike at
       every code.
     - serious
     - Windows open 90 us after EN, when V_A is within 0.01 % at every corner
       (80 us until the current generator was redrawn, design failures 5.14),
       and each window's two halves must agree within 0.01 %.
     - half-window figures of every frequency bench, which fail the run
   * - S6
     - A missing reference gives a random count.
     - serious
     - A reference detector holds RST high and FOUT low below about 0.2 V.
       The readout refuses OVERFLOW and counts outside the valid range.
     - reference bench at 0 V and 0.2 V; readout unit tests
   * - S7
     - The CPU plan undercounts the runs and the longest run.
     - serious
     - A trim search runs in one transient, TRIM set between windows while
       ngspice waits in pipe mode; windows are 11 periods (5 for the fit
       readings), and each command bench prints its CPU seconds.
     - cpu_s figure of every command bench
   * - M1
     - VDD-referred delays grow 20 % over the supply range.
     - minor
     - The one-shot is timed by a current from the loop against V_REF.
     - supply bench
   * - M2
     - The 27 C reading is quantised to 1 in 4,000.
     - minor
     - The stored reading is the mean of four counts.
     - readout unit test; quantization row not built yet
   * - M3
     - A systematic offset between master and legs drifts k with temperature.
     - minor
     - Master, base, legs and bias legs are one unit cell, cascoded to a
       common V_SD.
     - tempco bench
   * - M4
     - The MSB carry's 3-sigma step is 1.41 LSB at a unit sigma of 1.2 %.
     - minor
     - Unit 0.4u/30u, 1.2 % sigma (devices bench gm/Id with the kit's
       mismatch figures).
     - frequency_trimmed_mismatch, 20 samples
   * - M5
     - 100 to 150 fF on VCAP is 1 to 1.5 % of C.
     - minor
     - The model will take C from the loaded ramp.
     - not built yet (model)
   * - M6
     - The FOUT width cannot stay within 15 to 30 ns.
     - minor
     - FOUT is the reset pulse itself, timed by R·C, 107 to 271 ns.
     - oneshot bench
   * - M7
     - A start-up bench that starts from an EN-high operating point proves
       nothing.
     - minor
     - The startup bench starts every node at 0 V, with a supply ramp and
       with an EN edge after 30 us of EN low.
     - startup bench
   * - M8
     - The FOUT toggle flip-flop needs its own clock in the SDC.
     - minor
     - To be taken into the counter's constraints.
     - not built yet (counter)
   * - M9
     - A cascoded comparator tail needs 1.26 V at slow_cold.
     - minor
     - The comparator tail is not cascoded.
     - comp bench at slow_cold
   * - M10
     - Settling VG to 0.1 % within 1 us is neither possible nor needed.
     - minor
     - Dropped from the plan.
     - none needed

2 Findings of the second review
-------------------------------

A second reading of the plan and the specification gave two more cases.
Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold the master and the pass device stack two V_SG below
       1.08 V. With 0.58 V and 0.55 V allowed, VG would sit below ground.
     - serious for the plan
     - The kit's devices are lower than the plan assumed: at slow_cold the
       master unit needs 464 mV and the pass device 420 mV (devices bench),
       so V_SG,M + V_SG,P + 50 mV is 934 mV. The pass device's 25 kohm of
       source degeneration takes 50 mV of that margin, and VG sits at
       100 mV at slow_cold, -40 C (loop bench).
     - project row loop_headroom: loop.vg_mv at least 80 mV (4 kT/q at
       -40 C) at -40 and 100 C at every corner
   * - R2
     - A 2 % trim spare at the corners is less than the 3 % allowed for
       offsets, and no row sees it, because the corner runs have no
       mismatch and the mismatch row runs at typical.
     - serious
     - The base leg is 169 units and C 9.53 pF, so the trim at 27 C picks
       code 5 at fast_hot and 118 at slow_cold, 2.96 % and 3.14 % from the
       ends (trim bench). One code is 0.57 % there, so 3 % at both ends
       cannot be had exactly. The untrimmed spread over mismatch is wider
       than 3 %, because the comparator's offset sigma is about 10 mV and
       the OTA's 2.8 mV. Closed by the fixes of A2 (section 3): the trim
       spare is 3.59 % at fast_hot and 3.16 % at slow_cold.
     - project row trim_spare: trim.spare_pct at least 3 % at 27 C at
       every corner, met; make mismatch trims 10 samples at slow_cold
       and at fast_hot

3 Findings of the review of the first circuit
---------------------------------------------

The first circuit that met every transistor row at typical, slow_cold and
fast_hot was read again, netlists and benches, and run over mismatch. The
review found five serious and three minor faults. A3 is also L1 of the plan
review. Each fix is at the cause, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run that shows it
   * - A1
     - The converter stalled at fast_hot in 2 of 10 mismatch samples: a
       slow comparator edge reached RST through its level path before it
       set the pulse latch, so resets were partial and VCAP hovered near
       V_REF.
     - serious
     - RST = q | nok | (IN & armb), so the comparator level reaches RST only
       while the one-shot is disarmed, and the new comparator's OUT rises in
       0.3 to 0.6 ns (failures 3.5 and 2.7).
     - rows comp_edge and reset_empty (comp bench, every corner, -40 and
       100 C); make mismatch at slow_cold and fast_hot (10 samples
       each, seed 101, 2026-12-24): every sample oscillated and trimmed
   * - A2
     - The trim range did not hold corner and mismatch spread together, and
       the first trim window lost a slow sample.
     - serious
     - Base leg of 167 units with C re-centred to 9.36 pF, the comparator
       offset cut from 10 to 2.1 mV sigma and the OTA's from 2.8 to
       0.65 mV, and every window sized from the slowest frequency that a
       corner and a 4-sigma sample can give (failures 4.4, 4.5).
     - trim bench: codes 6, 58 and 118 and trim_spare 3.59 % and 3.16 % at
       fast_hot and slow_cold (2026-12-23); make mismatch: all 20 samples at
       slow_cold and fast_hot trimmed into 199.54 to 200.47 kHz, codes 4 to
       125; untrimmed period sigma 0.73 % at typical (comp bench, 20
       samples, seed 101)
   * - A3
     - Mirror groups written with m= had the width error of one unit, so
       the simulated ratio and carry spread were several times too large.
     - serious
     - Every group is one device with its units as fingers (w = units x
       0.4 um, ng = units), and every other m= went the same way
       (failures 1.7).
     - mirror bench, 20 samples at typical: ratio sigma 0.09 % and carry
       sigma 0.16 LSB, against 0.97 % and 0.89 LSB with m=
   * - A4
     - No run showed the temperature error over mismatch, and the
       comparator offset drifted 0.9 mV sigma from -40 to 100 C.
     - serious
     - New comparator stage 1 (failures 2.7): offset sigma 2.13 mV over 20
       samples, drift sigma 0.62 mV over 10 samples (seed 101). The drift
       target of 0.3 mV is not reached.
     - make mismatch, temperature error at typical over 10
       samples (seed 101, 2026-12-24): 0.05 to 0.53 C against 2.5 C; comp
       bench, 10 samples at -40 and 100 C, for the drift
   * - A5
     - The settling gate of the osc bench could not fail.
     - serious
     - The halves figure is judged by the rows osc_settled,
       osc_settled_typical and power_settled, at most 0.01 % either way.
     - osc and power benches at every corner and temperature
   * - A6
     - The error at fast_hot, 100 C was not explained.
     - minor
     - The comp bench splits the period into comparator delay, logic delay,
       reset width and V_A dip at -40, 27 and 100 C. The hot-end growth of
       the new comparator's delay at fast_hot came from a starved stage-3
       cascode, which was removed (failures 2.11), and the V_A dip after a
       reset fell from 0.15 % to 0.02 to 0.03 % with the new OTA.
     - tempco bench at the three corners (CI run at commit
       2a4cdd0, 2026-12-24): worst error 0.35 C at fast_hot (at -40 C),
       0.23 C at slow_cold and 0.03 C at typical, under the 1.0 C stretch
       row
   * - A7
     - The comp bench fixed its models at typical and used behavioural
       sources, and the startup bench measured 1 % where the windows rely
       on 0.01 %.
     - minor
     - The comp bench is a plain deck on the real current generator, ramp
       and one-shot, run at every corner. The startup bench measures
       settling to 0.01 % of the settled V_A, judged by the row
       loop_settled_fine (at most 80 us).
     - startup bench: 71.4 us at slow_cold, -40 C, the worst
   * - A8
     - The power stretch row was missed.
     - minor
     - Halving the OTA's current cost phase margin or settling, so it was
       not taken (failures 1.11). The new comparator takes more current
       for its delay.
     - power row; power_stretch stays on the pending list

4 Findings on the plan for the drawn core
-----------------------------------------

The plan for drawing the current generator was read against the
converter as it stood after section 3. L1 is A3 above, L4 belongs to the
trim procedure on counts and L5 split the work. The two below were taken
into the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run that shows it
   * - L2
     - Drawn one device a unit, the trim array has about 2,000 devices
       against 180 in the schematic, and CI is bound by CPU, so a 2x
       slower converter run takes CI past 45 minutes and a temperature run
       near signoff's 30-minute limit.
     - serious
     - One extracted converter run was timed against the schematic's as
       soon as LVS matched. Wider units were rejected: the 0.4 um unit
       carries 29 % more current per width than a 6.4 um finger (failures
       5.1). The units stay 0.4 um fingers, and tsens.fingers joins the
       fingers of each group into one fingered device, never m, and the
       serial rsil segments into one device of the same resistance
       (failures 5.2). The kit's solver is kept: KLU was faster but failed
       an operating point.
     - osc deck cut at 120 us, typical, 27 C (scratch runs of the committed
       decks, 2026-12-24): schematic 48.5 s; every finger its own device,
       not done in 526 s; fingers joined 104 s; fingers and segments joined
       54.0 s, 1.11 times the schematic. In CI at commit 148c145, on a
       machine shared with make mismatch, a temperature run took 1,129 to
       1,133 s of CPU, a trim 322 to 495 s and a supply run 499 to 707 s
       (trims 16 us longer after each code change, failures 5.9), against
       879 to 899, 236 to 277 and 425 to 469 s on the schematic at 2a4cdd0
   * - L3
     - Once igen is an extracted leaf, vtoi and mirror leave the cell list,
       the command benches and tsens.spice would define igen twice, and the
       probes of igen's inner nets (xigen.va) and the loop bench, which
       broke the loop between vtoi and mirror, no longer find their nets.
     - serious
     - igen is one listed leaf cell with its three schematic files, VA and
       the OTA's sense input VS are its pins, joined at the tsens level, and
       every bench probes V_A as the pin's net. The loop bench breaks the
       loop at VS on one igen, so the extracted netlist is broken at the
       same place, and reads VG as igen's own net xg.vg, which keeps its
       name in the extraction. The command benches list igen, ramp, comp and
       oneshot, and tsens.spice no longer includes igen. The mirror bench,
       which needs the inner node VX, stays on the mirror's schematic. The
       model's parameters at igen's pins belong to the model.
     - loop bench on the extracted igen at every corner, -40 and 100 C:
       60.25 deg at worst (fast_hot, 100 C) against 64.1 on the
       schematic; every converter row on the extracted igen (CI run at
       commit c0dcfd3)

5 Findings on the plan for the model and the counter
----------------------------------------------------

The plan's model, counter and trim on counts were read against the drawn
core. L3 is the part of the finding above that belongs to the model, and
L4 was taken into the counter and the trim. Both are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run that shows it
   * - L3
     - With igen drawn and extracted flat, the model cannot take I_ref in
       rsil or k from the mirror's inner nodes, which have no names in the
       extracted netlist.
     - serious
     - The model's block benches (benches/model/) take igen at its pins:
       the charging current at IOUT against code and temperature, averaged
       over the ramp, gives k(code) referred to code 58 and R, and
       V_A - V_REF at the VA pin the loop's offset. C comes from the ramp
       loaded by the comparator and the mirror's output, and the delays
       from the comparator in its loop and the one-shot.
     - model bench at typical, 2026-12-24: 0.059 % at 27 C, 0.017 % at
       -40 C and 0.081 % at 100 C against the transistors; every corner in
       CI at commit 4ddd647
   * - L4
     - With SEN dropped after every window, FOUT's phase at the window
       start repeats, the four counts at a code are equal and their mean
       keeps a whole count of error. Codes at -0.324 % and +0.276 % can both
       read 12 counts off target, and a tie kept on the lower code misses
       ±0.3 %.
     - serious
     - tcount keeps SEN high while START is held and runs its windows back
       to back, so the phase walks. The trim decides between the two codes
       that bracket 200 kHz on the sum of four counts, and keeps the lower
       code only on an exact tie of the sums.
     - tests/test_counts.py, the tie with locked and with walking phase;
       the logic bench's four back-to-back windows (CI at commit 4ddd647)

6 Findings of the review of the built macro
-------------------------------------------

The macro as built, with every row met and signed off, was read again as a
tag designer would place it. Four of its findings were taken here: B6, the
temperature error over mismatch at the corners, B2, the reference
detector, B1, the current generator's area, and B7, its trim steps at the
carries. The blocks still drawn only as schematics and the macro are open
and listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run that shows it
   * - B6
     - The temperature error over mismatch had been shown at typical only.
       On the circuits as they were, 10 samples a corner (make mismatch,
       seed 101, the extracted core, 2026-12-24) gave a worst |error| of
       0.516, 1.357 and 1.106 °C at typical, slow_cold and fast_hot, and a
       mean plus three sigma of 1.13, 2.61 and 1.74 °C, the worst of the
       temperatures; at slow_cold, -40 °C it passed 2.5 °C. The samples'
       errors are slope errors, which the one-point trim does not remove.
       Split into the parts of the period, the comparator's part had a
       sigma of 0.81 °C at slow_cold, -40 °C (0.45 at 100 °C, 0.54 at
       fast_hot, 100 °C), the charge's (capacitor, rsil, mirror ratio,
       leakage) 0.18 to 0.21 °C, the OTA's 0.05 to 0.12 °C and the reset's
       0.01 to 0.04 °C.
     - serious
     - The comparator's offset and delay drift were cut by sizing (design
       failures 2.14): stage 2, whose offset reaches the input through a
       stage-1 gain that moves with temperature, at 2 um2 and 16 um2 in
       place of 0.15 and 1 um2; the bias leg and the PMOS reference four
       units each; the gain devices' drive 4x the area. Over 10 samples a
       corner (compdrift bench, seed 101) the sigma of the delay's change
       from -40 to 100 °C, offset included, fell from 5.4, 12.3 and 8.8 ns
       to 2.6, 2.3 and 2.7 ns at typical, slow_cold and fast_hot. The
       comparator's longer delay and the one-shot's pulse, which the trim
       does not scale, then narrowed the trim's range below 3 % (design
       failures 4.8): the one-shot's capacitor went from 79 to 40 fF and
       the ramp was re-centred to 9.10 pF, and the master curve refitted.
     - make mismatch on the final circuits (seed 101, 10 samples a corner,
       commit cfe3736, 2026-12-25): worst |error| 0.44, 0.55 and 0.51 °C
       and mean plus three sigma 0.69, 0.96 and 0.93 °C at typical,
       slow_cold and fast_hot, all at 100 °C, within the 1.0 °C aim; the
       comparator's part 0.14 to 0.16 °C at 100 °C, beside the charge's
       0.09 to 0.12 °C and the OTA's 0.10 to 0.12 °C. (The same run at
       commit 6c259ff, before the pulse was shortened, gave 0.73, 1.11 and
       0.92 °C.)
   * - B2
     - The reference detector's threshold was one V_GS: 287 mV at
       slow_cold, -40 °C to 129 mV at fast_hot, 100 °C (detector bench on
       that circuit), so at V_REF 0.2 V and 100 °C the converter ran with
       a count that the readout accepted, and the reference bench ran at
       typical, 27 °C only.
     - serious
     - The threshold is 3/13 of VDD from thirteen like rhigh units,
       compared with V_REF by a PMOS pair (design failures 3.6). The
       reference bench runs at every corner and both ends of the range at
       V_REF 0, 0.2 and 0.36 V, with project rows on FOUT, RST and the
       frequency at 0.36 V; the detector bench's threshold is a project
       row, and make mismatch runs it over samples. The readout refuses a
       count below its valid range as a stopped converter's.
     - reference_threshold in the .ci/run of commit da66784: 249.3, 277 and
       303.8 mV at slow_cold, typical and fast_hot, within 1 mV over
       temperature; over 10 samples (make mismatch at commit cfe3736)
       245 to 252 mV at slow_cold and 298 to 306 mV at fast_hot, sigma
       2.3 to 2.5 mV. The reference rows in the same .ci/run, every corner
       at -40 and 100 °C: FOUT at most 0.84 uV and RST at VDD with V_REF at
       0 and 0.2 V; the frequency at 0.36 V within 0.172 % of that at
       0.4 V.
       tests/test_counts.py, a count file whose converter stopped part way.
   * - B1
     - igen was 624.8 by 856.1 µm (534,894 µm²) for about 29,000 µm² of
       devices. Each row of 16 mirror units, 0.4 µm of active, had its own
       tap, buses and channel, some 11 µm of height, and rsil was folded at
       a 2 µm pitch.
     - serious
     - The units sit in pairs of rows that share their gate poly and a
       source bus with the next pair, 17 units a row with each full row's
       cascodes at its right end; rsil is folded at 0.8 µm in a column
       beside the array; the MIM capacitors lie over the array; the other
       devices' channels share tracks, with IOUT and the OTA's
       high-impedance nodes on tracks of their own (design failures 5.12,
       5.13 and 5.15). A squarer unit of the same gate area was not taken,
       since its lower V_SG leaves the master's cascode no headroom at
       fast_hot, 100 °C.
     - igen_area_max in the .ci/run of commit 72bcbcb: 97,024 µm²
       (791.9 by 122.5 µm), at most 100,000; the aim of 60,000 µm² was not
       reached. DRC clean and LVS matched in the same run.
   * - B7
     - A leg's switched drain joined VCAP only while the leg was on, so
       VCAP's load changed with the code. The carry bench on that circuit
       and layout (commit 4778d97, scratch runs) gave steps at the carries
       7, 15, 31 and 63 of 1.38, 1.52, 1.71 and 2.01 times one unit's step
       at typical and 1.42 to 2.11 at fast_hot.
     - serious
     - Every leg is steered below its cascodes, into an output cascode whose
       drain is always on IOUT or a dump cascode of the same size, through
       PMOS switches of 0.15u/0.13u (design failures 5.10 and 5.11). A
       carry bench reads the four carries in one transient at typical and
       fast_hot, with a project row on the largest ratio.
     - trim_carry in the .ci/run of commit 72bcbcb: 1.020, 1.025, 1.003
       and 1.065 at carries 7, 15, 31 and 63 at typical, 1.012, 1.026,
       1.002 and 1.067 at fast_hot (at most 1.2); the mirror bench over
       20 samples at typical (scratch run): base-to-master sigma 0.114 %,
       largest step 1.22 LSB.
