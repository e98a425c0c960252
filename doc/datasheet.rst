tsens temperature-to-frequency converter
========================================

tsens is the temperature sensor macro of a passive UHF RFID sense tag on
IHP SG13G2. It turns the die temperature into the frequency of a pulse
train, FOUT, of 200 kHz at 27 °C after a one-point trim, falling by about
0.31 %/K. The tag counts FOUT over 20 ms of its 1.92 MHz clock in the
counter tcount and turns the count into temperature against a master
curve. Unless stated otherwise, every figure below is from transistors with
the current generator igen drawn and extracted, and names the run that
made it. The runs are identified by commit:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Run
     - What was run
   * - CI 72bcbcb
     - .ci/run on a clean clone of main at commit 72bcbcb, with an empty
       HOME, 2026-12-25: SIGNOFF PASS on signoff/tsens.toml and
       signoff/igen.toml, 53.9 minutes of wall time and 338 of CPU, on the
       redrawn igen (97,024 µm²) with its legs steered below their
       cascodes. The README's table of results, the paragraph on the trim in
       section 4, section 10 and the curves drawn from doc/results are
       from this run; the figures of this datasheet that name CI da66784
       are of the first drawing of igen and have not been rewritten
   * - CI da66784
     - .ci/run on a clean clone of main at commit da66784, with an empty
       HOME: ``signoff run`` of signoff/tsens.toml and signoff/igen.toml,
       whole, and the extras, 2026-12-25; SIGNOFF PASS on both, 37.0
       minutes of wall time and 238 of CPU, its first 13 minutes beside
       the end of mismatch cfe3736. Alone on the machine, the .ci/run of
       commit cfe3736, with the model's earlier ramp bench, took 36.5
       minutes and 250 of CPU
   * - mismatch cfe3736
     - ``make mismatch`` (seed 101, 10 samples a corner) at commit cfe3736,
       whose circuits are those of CI da66784, outside CI, 2026-12-25
   * - schematic d434ba2
     - ``signoff sim signoff/tsens.toml BENCH --schematic`` at the three
       corners, igen from its schematic, commit d434ba2, on earlier
       circuits (design failures 2.14, 3.6 and 4.8 give the changes since)


1 Design
--------

1.1 Technique
~~~~~~~~~~~~~

A V-to-I loop forces the reference V_REF across an rsil resistor R, whose
coefficient is near +0.3 %/K. A cascoded PMOS mirror copies (167 + code)/576
of that current into a 9.01 pF cap_cmim timing capacitor. A PMOS-input
comparator compares the ramp with the same V_REF node, and a one-shot, timed
by a copy of the loop current on a small capacitor charged to V_REF, empties
the timing capacitor and emits one FOUT pulse. The period is

.. code-block:: text

   T   = C·V_th·(1 + ε) / (k(code)·I_ref(T)) + t_d(T)
   t_d = t_rise + max(t_pulse, t_fall + t_logic)
   I_ref = V_A / R(T),   V_A = V_th = V_REF

The forcing voltage V_A and the comparator threshold V_th are the same
reference node, so V_REF cancels from the ramp, and the one-shot's pulse is
ratiometric in the same way (ratiometric referencing). Temperature enters
through R alone. What does not cancel is the comparator's delay and
recovery, the logic delays and the offsets of the OTA and the comparator.

The V_REF rejection was measured with the rejection bench at typical,
27 °C, nominal code (CI da66784, extras): f is 199.75, 199.91 and
200.06 kHz at V_REF of 0.38, 0.40 and 0.42 V, a change of 0.157 % for ±5 %
of V_REF, or about 0.5 °C at the converter's slope.

1.2 Blocks
~~~~~~~~~~

The macro holds five blocks, listed below with their supply current at
typical, 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Content
     - Current
   * - igen
     - two-stage Miller OTA, PMOS pass device, rsil R of 200 kΩ, cascoded
       mirror with a base leg of 167 units and seven binary legs of 1 to
       64 units; drawn and extracted
     - OTA with its bias 1.13 µA
   * - ramp
     - four cap_cmim of 2.28 pF and an NMOS reset switch
     - charging current 0.81 µA
   * - comp
     - PMOS-input continuous-time comparator, reset by the one-shot
     - 1.28 µA at -40 °C, 0.84 µA at 100 °C with its bias leg (comp bench,
       2026-12-24)
   * - oneshot
     - pulse latch timed by a copy of the loop current; reference detector
       at 3/13 of VDD from a divider of like rhigh units
     - the rest; the detector about 0.28 µA (detector bench, typical)
   * - tcount
     - 20 ms counter on the tag clock, standard cells (section 7)
     - not simulated for power

The supply current in total is 6.01 µA (7.21 µW at 1.2 V, the power
row, CI da66784). The OTA's current is from the loop bench at commit f462d7a,
before the loop bench moved onto the drawn igen, the charging current from
the model bench (CI da66784), the comparator's from the comp bench in the
loop at typical, -40 and 100 °C, and the one-shot's detector from the
detector bench at 27 °C (2026-12-24, on the comparator and detector of
this datasheet).


2 Pins
------

The macro's pins are listed below. Digital pins are CMOS levels of VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - rectified supply, 1.08 to 1.32 V
   * - VSS
     - ground
     -
   * - VREF
     - input
     - 0.4 V reference, driven through the reference's 20 kΩ output
       impedance. Below the reference detector's threshold, 3/13 of VDD,
       the converter is held in reset and FOUT low: 249, 277 and 304 mV at
       slow_cold (1.08 V), typical (1.2 V) and fast_hot (1.32 V), the same
       within 1 mV at -40 and 100 °C (reference_threshold, CI da66784), and
       245 to 252 mV at slow_cold and 298 to 306 mV at fast_hot over 10
       mismatch samples at both ends of the range, sigma 2.3 to 2.5 mV
       (mismatch cfe3736). The temperature error holds for a V_REF of 0.36
       to 0.42 V held from the trim to the reading (section 3)
   * - EN
     - input
     - high runs the converter; low powers every block down, holds the
       timing capacitor empty and FOUT low. tcount drives it as SEN
   * - TRIM[6:0]
     - input
     - trim code, static during a conversion
   * - FOUT
     - output
     - one pulse a period, 115 to 270 ns wide over the three corners and
       -40 to 100 °C (the one-shot's pulse in the model's parameter files,
       make params of 2026-12-25),
       drives 50 fF

The counter's pins are listed in section 7.


3 Operating conditions
----------------------

The converter is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Range
     - Note
   * - VDD
     - 1.08 to 1.32 V
     - the supply rows are judged at 1.08, 1.2 and 1.32 V
   * - Temperature
     - -40 to 100 °C
     -
   * - V_REF
     - 0.4 V, 0.36 to 0.42 V
     - ±5 % moves f by 0.157 % (section 1.1); at 0.36 V, 10 % low, f is
       within 0.18 % of f at 0.4 V at every corner at -40 and 100 °C
       (reference_low_frequency, CI da66784: -0.172 % at worst, typical,
       -40 °C), so a trim and a reading at the same
       V_REF in that range meet the temperature error; 0.2 V and 0 V stop
       the converter (FOUT low, RST high) at every corner
   * - CLK of tcount
     - 1.92 MHz
     - the window is 38,400 cycles
   * - Corners
     - typical, slow_cold, fast_hot
     - slow_cold is ss MOS with slow rsil and cap_cmim at 1.08 V and
       -40 to 100 °C, fast_hot ff with fast passives at 1.32 V; the
       crossings of these are in the document Crossings of the
       specification's ranges


4 Electrical characteristics
----------------------------

Every row of the specification is listed below with its limit, its worst
figure and where it occurs, the figure at typical, the level it was taken
on and the run. "Extracted" means igen from its drawn layout, with ramp,
comp and oneshot from their schematics with estimated wire loads. The
temperature error is the reading against the master curve after the
one-point trim at 27 °C, at 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 22 13 25 16 10 14

   * - Row
     - Limit
     - Worst (where)
     - Typical
     - Level
     - Run
   * - Temperature error, -40 to 100 °C
     - ±2.5 °C
     - 0.637 °C (slow_cold, at 100 °C)
     - 0.035 °C
     - extracted
     - CI 72bcbcb
   * - Temperature error over mismatch, -40 to 100 °C
     - ±2.5 °C
     - 0.552 °C (slow_cold, 100 °C); mean plus three sigma 0.69, 0.96 and 0.93 °C at typical, slow_cold and fast_hot
     - 10 samples a corner
     - extracted
     - mismatch cfe3736
   * - Frequency at 27 °C after trim
     - 199.4 to 200.6 kHz
     - 199.57 kHz (fast_hot, code 6)
     - 199.957 kHz (code 58)
     - extracted
     - CI 72bcbcb
   * - Frequency at 27 °C after trim, mismatch
     - 199.4 to 200.6 kHz
     - 199.608 kHz (typical, sample 6); 199.61 to 200.26 over 20 samples
     -
     - extracted
     - CI da66784
   * - Frequency change, 1.08 to 1.32 V, 27 °C
     - ≤ 0.4 %
     - 0.1452 % (slow_cold)
     - 0.093 to 0.145 % over the corners
     - extracted
     - CI 72bcbcb
   * - Supply power, enabled
     - ≤ 15 µW
     -
     - 7.21 µW (1.2 V, 27 °C)
     - extracted
     - CI da66784
   * - Disabled supply current
     - ≤ 100 nA
     - 68.2 nA (fast_hot, 1.32 V, 100 °C, worst of codes 0, 58 and 127)
     -
     - extracted
     - CI da66784
   * - Quantization step, 20 ms
     - ≤ 0.2 °C
     - 0.1252 °C (fast_hot, at 100 °C)
     - 0.1251 °C (at 100 °C)
     - model
     - CI da66784
   * - Model against transistors, 27 °C
     - within 1 %
     - 0.0149 % (fast_hot)
     - 0.0075 %
     - model, extracted
     - CI 72bcbcb
   * - Temperature error, stretch
     - ±1.0 °C
     - 0.637 °C (slow_cold, at 100 °C)
     - 0.035 °C
     - extracted
     - CI 72bcbcb
   * - Supply power, stretch
     - ≤ 6 µW
     - missed: 7.21 µW
     - 7.21 µW
     - extracted
     - CI da66784

The rows that show the main function, stability and start-up, and the
counter's rows, are listed below in the same way.

.. list-table::
   :header-rows: 1
   :widths: 22 13 25 16 10 14

   * - Row
     - Limit
     - Worst (where)
     - Typical
     - Level
     - Run
   * - Oscillation, typical, 27 °C, code 58
     - 194 to 206 kHz
     -
     - 199.914 kHz
     - extracted
     - CI da66784
   * - Oscillation at every corner, -40 and 100 °C
     - 115 to 350 kHz
     - 131.20 kHz (slow_cold, 100 °C); 131.2 to 321.8
     -
     - extracted
     - CI da66784
   * - OTA phase margin
     - ≥ 50°
     - 60.25° (fast_hot, 100 °C)
     -
     - extracted
     - CI da66784
   * - V-to-I loop start-up
     - ≤ 100 µs
     - 58.0 µs (slow_cold, -40 °C)
     -
     - extracted
     - CI da66784
   * - Counter bench failures
     - 0
     - 0
     -
     - model, RTL
     - CI da66784
   * - Counter outputs X or Z after reset
     - 0
     - 0
     -
     - RTL
     - CI da66784
   * - Counter setup slack, slow and fast, 5 % derate
     - ≥ 0 ns
     - 414.62 ns
     -
     - routed
     - CI da66784
   * - Counter hold slack, slow and fast, 5 % derate
     - ≥ 0 ns
     - 0.1166 ns
     -
     - routed
     - CI da66784
   * - Counter detailed-route violations
     - 0
     - 0
     -
     - routed
     - CI da66784
   * - Counter on the transistor converter, 192-cycle window
     - within 1 count
     - +0.012 count
     -
     - RTL in ngspice, extracted
     - CI da66784

The untrimmed figures and the trim are reported without a limit. Over the
corners at 27 °C the untrimmed frequency at code 58 is 160.74 kHz
(slow_cold), 199.952 kHz (typical) and 255.74 kHz (fast_hot), and the trim
picks codes 117, 58 and 6 with residuals of -0.011, -0.022 and -0.215 %
(CI 72bcbcb). Over 20 mismatch samples at typical the untrimmed frequency
spans 198.83 to 200.87 kHz. Codes 0 and 127 leave at least 3.52 % of range
beyond the trimmed frequency at every corner (trim_spare, slow_cold), the
largest code step is 0.543 % (trim_step, fast_hot), and the step at a
carry of the code is at most 1.067 times one unit's step (trim_carry,
fast_hot, carry 63). The drawn igen has a bounding box of 97,024 µm².

The datasheet's curves of frequency and error against temperature at the
three corners are drawn from CI 72bcbcb, and the mismatch curves from
mismatch cfe3736, on the first drawing of igen (``make results`` and
``make figures``).

.. image:: figures/frequency_corners.png
.. image:: figures/error_corners.png
.. image:: figures/error_mismatch.png
.. image:: figures/trim_mismatch.png


5 Trim procedure
----------------

The trim is one point at 27 °C. Each reading at a code is four 20 ms counts
of tcount taken back to back with START held high, so that SEN stays high
and the phase of FOUT walks from window to window. A reading is one line of
a count file: the code, the four counts and an OVERFLOW flag. The procedure
is ``python -m tsens.counts trim FILE``, which runs these steps:

1. Read codes 58 and 90.
2. Fit T = A/(167 + code) + t_d to the two readings, and read the code
   that it predicts for 200 kHz and the code above it.
3. Read one code further outwards at a time until the error against
   200 kHz changes sign.
4. Of the two codes that bracket 200 kHz, keep the one whose sum of four
   counts is nearer 16,000. An exact tie keeps the lower code.

Until every code that it needs has been read, the command names the next
codes to read. It then reports the code, the residual against 200 kHz and
the stored 27 °C reading, the mean of the four counts at that code. A count
of 0, an OVERFLOW, a code read twice, and a missing, empty, cut or garbled
file stop the trim with an error.

The sum of four counts is used because counts taken with SEN dropped after
each window are phase-locked. The converter restarts with every window, so
FOUT's phase at the window start repeats, the four counts are equal and
their mean keeps a whole count of error. One code then sits 0.6 % from the
next, and two neighbouring codes at -0.324 % and +0.276 % can both read
12 counts off target, so that a tie kept on the lower code would land
outside 0.3 %. tests/test_counts.py holds this tie with locked and with
walking phase. The transistor trims of the sign-off runs use the same
search on frequencies measured over the windows of a transient.


6 Readout
---------

A count is turned into temperature by ``python -m tsens.counts read FILE
--stored N``, where N is the stored 27 °C reading of the trim. The ratio of
the count to N is looked up on the master curve, the frequency ratio
against temperature of the typical sweep on the extracted core normalised
at 27 °C. A count is refused with an error when it is 0, when OVERFLOW is
set, when N divided by the count (the period ratio) lies outside the master
curve's range, 0.7740 to 1.2423, or when it lies outside 2,934 to 5,539,
the counts of the slowest corner at 100 °C and the fastest at -40 °C with 10 % to spare (CI c0dcfd3). The ratio check refuses
first for stored readings near 4,000, so a count below about 3,220 or above
about 5,168 is refused as off the master curve.

One count at the trimmed frequency is 0.025 % of f. The quantization step,
the temperature of one count through the master curve, is 0.125 °C at worst,
at 100 °C, where f is lowest (model, quant bench at the three corners, CI da66784).


7 Counter
---------

7.1 Function
~~~~~~~~~~~~

tcount counts FOUT over a window of the tag clock. Each FOUT pulse is
shorter than a CLK period, so it toggles a flip-flop in FOUT's own domain,
whose output is brought into CLK's domain by a two-flop synchroniser and
counted on both edges. The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - tag clock, 1.92 MHz
   * - RST_N
     - input
     - asynchronous reset of both domains, active low; it must be released
       on CLK, since tcount has no reset synchroniser
   * - START
     - input
     - a high level on a CLK edge starts a conversion
   * - FOUT
     - input
     - the converter's output
   * - SEN
     - output
     - the converter's EN
   * - COUNT[13:0]
     - output
     - FOUT pulses in the last window, held until the next window ends;
       saturates at 16,383
   * - OVERFLOW
     - output
     - set with COUNT when the window held more than 16,383 pulses
   * - DONE
     - output
     - high for one CLK cycle when COUNT and OVERFLOW are new

7.2 Timing
~~~~~~~~~~

The conversion's timing in CLK cycles is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Cycles
     - Time at 1.92 MHz
   * - START sampled high to SEN high
     - 1
     - 0.52 µs
   * - settling, SEN high, no count
     - 256
     - 133.3 µs, past the loop's 58 µs start-up
   * - window
     - 38,400
     - 20.000 ms
   * - synchroniser latency on FOUT
     - 2
     - 1.04 µs

At the end of a window DONE is high for one cycle. If START is still high
then, SEN stays high and the next window follows on the next cycle with no
settling, so four readings of the trim share one start-up and FOUT's phase
carries over from window to window. If START is low, SEN falls. A START
pulse during a count does not restart it, and RST_N during a count clears
every output at once with no DONE.
At 200 kHz a window counts 4,000 pulses, at 350 kHz 7,000, so COUNT
saturates only with a fault.

7.3 Verification
~~~~~~~~~~~~~~~~

The logic bench (benches/logic/tcount_tb.sv, Icarus) runs tcount around
three instances of the real-number model with the parameters of typical,
slow_cold and fast_hot. Its expected counts are its own, taken from the
model's FOUT edges and the synchroniser's latency. It checks -40, 27 and
100 °C at code 58, and codes 0 and 127 at 27 °C, at every corner, four
back-to-back windows with START held, START during a count, RST_N during a
count, V_REF missing (a count of 0) and a 900 kHz FOUT that overflows. A
reset test asserts RST_N from power-up, runs a conversion and a reset
inside the next one with a short window, and checks every output bit for
X or Z 1 ns after each CLK edge from the first edge of reset on. In the mixed-signal bench (benches/cosim.sp) tcount runs in
ngspice's d_cosim with a 192-cycle window on the transistor converter at
typical, 27 °C, with CLK through 1 kΩ into 50 fF with 2 ns edges. The
figures are below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Run
   * - logic bench failures, and windows checked
     - 0, 25
     - CI da66784
   * - output bits X or Z after reset, and CLK edges checked
     - 0, 247
     - CI da66784
   * - counts at 27 °C, code 58: typical, slow_cold, fast_hot
     - 3998, 3211, 5122
     - CI da66784
   * - mixed-signal count against f × window
     - 20 against 19.988 (+0.012)
     - CI da66784

7.4 Implementation
~~~~~~~~~~~~~~~~~~

tcount goes through the kit's stock OpenROAD flow for ihp-sg13g2
(flow/run.sh) at its slow and fast corners, with a 5 % derate. The SDC
(flow/tcount.sdc) gives FOUT a clock of its own, asynchronous to CLK, since
the toggle reaches CLK only through the synchroniser. Its results are
below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Run
   * - worst setup slack
     - 414.62 ns
     - CI da66784
   * - worst hold slack
     - 0.1166 ns
     - CI da66784
   * - detailed-route violations
     - 0
     - CI da66784
   * - standard cells
     - 353
     - CI da66784
   * - die area, µm²
     - 24,361
     - CI da66784

.. image:: figures/tcount_routed.png


8 Real-number model
-------------------

model/tsens_model.sv is the converter's real-number model. It emits FOUT
edges from temperature, VDD, V_REF, EN and TRIM by the period law of section
1.1, and stops with FOUT low when EN is low, V_REF is under the reference
detector's level or VDD is under 1.08 V. After EN it waits the loop's
start-up before its first period. Its parameters are tabulated at -40, 0,
27, 60 and 100 °C and interpolated between them, and come from block benches
at each corner (benches/model/, ``make params`` for the files in
model/params/). igen is drawn and extracted flat, so its parameters are
taken at its pins: the charging current at IOUT against code and
temperature gives k(code) and R, and V_A - V_REF at the VA pin the loop's
offset. C·(1 + ε) comes from the ramp loaded by the comparator and the
mirror's output, t_rise and t_fall from the comparator in its loop, and
t_pulse and t_logic from the one-shot. The model bench compares the
model's frequency at code 58 with a transistor run at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - f_model at 27 °C
     - f_transistor at 27 °C
     - Error at -40, 27, 100 °C
   * - typical
     - 199.914 kHz
     - 199.915 kHz
     - 0.026, 0.0002, 0.007 %
   * - slow_cold
     - 160.504 kHz
     - 160.491 kHz
     - 0.031, 0.008, 0.0004 %
   * - fast_hot
     - 256.10 kHz
     - 256.07 kHz
     - 0.025, 0.012, 0.016 %

The figures are from the model bench in CI da66784. The ramp's parameters
are taken on the second ramp after the one-shot's own reset, as every ramp
of the running converter starts (design failures 6.5).


9 Noise
-------

ngspice has no periodic noise analysis, so the converter's noise is an
estimate. The noise bench runs .noise on the comparator held at its trip
point and on the V-to-I loop at typical, 27 °C, and integrates the output
noise from 1 Hz to 100 MHz. The comparator's input-referred noise and the
noise of V_A are turned into period jitter through the ramp's slope, taken
as white from period to period, and summed over a 20 ms window. The later
comparator stages are left out. The figures are below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - comparator noise at its input
     - 548 µV rms
   * - V_A noise
     - 963 µV rms
   * - period jitter, comparator and V_A
     - 6.58 and 12.03 ns rms
   * - period jitter, total
     - 13.7 ns rms
   * - count sigma over 20 ms
     - 0.173 count

The figures are from the noise bench at typical in CI da66784 (extras). A
count sigma of 0.17 is about 0.014 °C at 27 °C.


10 Layout
---------

igen is drawn by layout/igen.py from the kit's device cells in a bounding
box of 791.9 by 122.5 µm (97,024 µm²). The mirror's 986 units of 0.4 by
30 µm sit in 58 rows of 17, in pairs of rows that share their gate poly,
with a dummy finger at both ends of every row and a dummy pair above and
below; each group's rows are spread about the centre. Each full row's 17
cascodes sit at its right end. The OTA's input pair and loads are
interdigitated, rsil is 93 serial segments in a column beside the array,
and the Miller and V_REF capacitors lie over the array. IOUT, VG, the
OTA's first-stage output and the Miller capacitor's lower plate run on
channel tracks of their own. DRC in the kit's KLayout deck shows no
violation (antenna and density rules not run), and LVS matches 99 devices
and 16 ports (CI 72bcbcb, signoff/igen.toml, SIGNOFF PASS).

.. image:: figures/igen_layout.png


11 What is not verified
-----------------------

The following are not verified, or only in part:

* Only igen is drawn. ramp, comp and oneshot are simulated from their
  schematics with estimated wire loads, and the macro's top level is not
  drawn.
* igen's pass device is drawn in the device rows below the unit array,
  not beside the master's rows.
* make mismatch has not been run on the redrawn igen; its figures in this
  datasheet are of the first drawing (mismatch cfe3736). V_A's settling
  over 10 samples at slow_cold, -40 °C was run on the redrawn igen.
* The temperature error over mismatch on the extracted core was run on
  10 samples a corner at typical, slow_cold and fast_hot (mismatch
  cfe3736), outside CI, since a temperature run takes some 900 s of CPU a
  sample. Ten samples give a corner's mean to about a third of its sigma
  (one standard error) and its sigma to about a quarter of itself, so the
  mean plus three sigma is an estimate of that precision.
* The noise figures are the estimate of section 9, not a simulation of the
  converter's jitter.
* The stretch row of power is missed: 7.21 µW against 6 µW. Three attempts
  at a lower OTA current each cost phase margin or settling at slow_cold
  (design failures 1.11).
* The one-shot latches on a runt of the comparator's output in the loop,
  0.30 V high at fast_hot and 100 °C (design failures 6.3). The converter
  rows pass there, but the margin of the one-shot's trigger level against
  the runt is not measured over mismatch.
* tcount's routed netlist is not simulated at gate level, and the flow's
  LVS is not run, since it fails as installed. The counter is verified in
  RTL and by static timing of the routed design.
* RST_N is taken as released on CLK by the tag logic. A drawn flip-flop
  powers up at 0 or 1, while Icarus starts it at X, so the benches drive
  RST_N through a falling edge after power-up (design failures 6.2).
* The mixed-signal count runs once, at typical and 27 °C, with a 192-cycle
  window.
* The model is checked against transistors at code 58 only, and at 27, -40
  and 100 °C.
* The crossings of the specification's ranges were run outside CI, on the
  schematic (document Crossings of the specification's ranges).
