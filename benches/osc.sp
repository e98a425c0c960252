* osc.sp  whole converter at the nominal code

.include $ROOT/blocks/tsens.spice

*------------------------------------------------------------------------------
* supply, enable, reference, nominal code 58
*------------------------------------------------------------------------------
vdd   vdd   0     pwl(0 0 1u {vdd})
ven   en0   0     pwl(0 0 3u 0 3.002u {vdd})
ren   en0   en    1k
vref  vr0   0     {vref}
rref  vr0   vref  20k
vt6   t6    0     0
vt5   t5    0     {vdd}
vt4   t4    0     {vdd}
vt3   t3    0     {vdd}
vt2   t2    0     0
vt1   t1    0     {vdd}
vt0   t0    0     0

xdut  vdd 0 vref en t6 t5 t4 t3 t2 t1 t0 fout  tsens
cout  fout  0     50f

.control
set num_threads=1
save v(fout) v(xdut.va) v(vdd)
tran 5n 280u 0 100n

* The window opens 90 us after EN and spans 20 periods counted on FOUT.
* halves_pct, the change between its two halves, is judged by a row, so an
* unsettled window fails the bench.
meas tran vsupply find v(vdd) at=2u
let half = vsupply/2
meas tran t0 when v(fout)=$&half rise=1 td=93u
meas tran tm when v(fout)=$&half rise=11 td=93u
meas tran t1 when v(fout)=$&half rise=21 td=93u
meas tran va_start find v(xdut.va) at=t0
meas tran va_end find v(xdut.va) at=t1
let f_khz = 20/(t1-t0)/1000
let f_first_half_khz = 10/(tm-t0)/1000
let f_second_half_khz = 10/(t1-tm)/1000
let halves_pct = 100*(f_second_half_khz-f_first_half_khz)/f_khz
let va_drift_pct = 100*(va_end-va_start)/va_start

print f_khz f_first_half_khz f_second_half_khz halves_pct va_drift_pct
.endc
.end
