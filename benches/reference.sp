* reference.sp  missing and sagging reference

.include $ROOT/blocks/tsens.spice

*------------------------------------------------------------------------------
* one converter at the nominal code, run three times: V_REF at 0 V, 0.2 V,
* and at 100 % of its value stepping to 90 % inside the run
*------------------------------------------------------------------------------
* The reference sits behind 20 kohm as in the macro. At 0 V and 0.2 V the
* detector must hold FOUT low and RST high; at 90 % of V_REF (0.36 V) the
* converter must run at the frequency it has at V_REF, since the ramp, its
* current and the threshold all scale with V_REF. The runs share one
* mismatch draw. vs steps V_REF down by 10 % at 135 us, after the window at
* V_REF, so one start-up serves both frequencies; in the first two runs the
* step falls after their end.
vdd   vdd   0     pwl(0 0 1u {vdd})
ven   en0   0     pwl(0 0 3u 0 3.002u {vdd})
ren   en0   en    1k
vr    vr    vr1   0
vs    vr1   0     pwl(0 0 135u 0 135.002u {-0.1*vref})
rr    vr    vref  20k
vt6   t6    0     0
vt5   t5    0     {vdd}
vt4   t4    0     {vdd}
vt3   t3    0     {vdd}
vt2   t2    0     0
vt1   t1    0     {vdd}
vt0   t0    0     0

.csparam refv={vref}

xdut  vdd 0 vref en t6 t5 t4 t3 t2 t1 t0 fout  tsens
cout  fout  0     50f

.control
set num_threads=1
save v(fout) v(xdut.rst) v(vdd)

* no reference, then 0.2 V: no FOUT edge, RST held high from 10 us on. Each
* run's figures are kept in variables, since a run's vectors stay in its plot.
alter vr dc = 0
tran 10n 60u 0 100n
meas tran vsupply find v(vdd) at=2u
meas tran fout_max0 max v(fout) from=10u to=60u
meas tran rst_min0 min v(xdut.rst) from=10u to=60u
set half = "$&vsupply"
set fm0 = "$&fout_max0"
set rm0 = "$&rst_min0"
alter vr dc = 0.2
tran 10n 60u 0 100n
meas tran fout_max2 max v(fout) from=10u to=60u
meas tran rst_min2 min v(xdut.rst) from=10u to=60u
set fm2 = "$&fout_max2"
set rm2 = "$&rst_min2"

* 100 % of V_REF, then 90 %: four periods in the window that opens 90 us
* after EN, which end by 133 us at slow_cold, 100 C (7.8 us a period), then
* four periods from 20 us after the step, when V_A has followed V_REF
alter vr dc = $&refv
tran 5n 205u 0 100n
meas tran ta1 when v(fout)=$half/2 rise=1 td=93u
meas tran tb1 when v(fout)=$half/2 rise=5 td=93u
meas tran ta9 when v(fout)=$half/2 rise=1 td=155u
meas tran tb9 when v(fout)=$half/2 rise=5 td=155u
let f9 = 4/(tb9-ta9)/1000
set f9 = "$&f9"

let fout_max_vref0_mv = $fm0*1000
let fout_max_vref02_mv = $fm2*1000
let rst_min_vref0_mv = $rm0*1000
let rst_min_vref02_mv = $rm2*1000
let f_vref90_khz = $f9
let f_vref_khz = 4/(tb1-ta1)/1000
let f_vref90_change_pct = 100*(f_vref90_khz-f_vref_khz)/f_vref_khz
print fout_max_vref0_mv fout_max_vref02_mv rst_min_vref0_mv rst_min_vref02_mv
print f_vref90_khz f_vref_khz f_vref90_change_pct
.endc
.end
