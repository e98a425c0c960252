* reference.sp  missing and sagging reference

.include $ROOT/blocks/tsens.spice

*------------------------------------------------------------------------------
* two converters, V_REF at 0 V and at 0.2 V, nominal code
*------------------------------------------------------------------------------
vdd   vdd   0     pwl(0 0 1u {vdd})
ven   en0   0     pwl(0 0 3u 0 3.002u {vdd})
ren   en0   en    1k
vr0   vr0   0     0
rr0   vr0   vref0 20k
vr2   vr2   0     0.2
rr2   vr2   vref2 20k
vt6   t6    0     0
vt5   t5    0     {vdd}
vt4   t4    0     {vdd}
vt3   t3    0     {vdd}
vt2   t2    0     0
vt1   t1    0     {vdd}
vt0   t0    0     0

xd0   vdd 0 vref0 en t6 t5 t4 t3 t2 t1 t0 fout0  tsens
xd2   vdd 0 vref2 en t6 t5 t4 t3 t2 t1 t0 fout2  tsens
co0   fout0 0     50f
co2   fout2 0     50f

.control
set num_threads=1
save v(fout0) v(fout2) v(xd0.rst) v(xd2.rst)
tran 5n 200u 0 100n
meas tran fout_max0 max v(fout0) from=90u to=200u
meas tran fout_max2 max v(fout2) from=90u to=200u
meas tran rst_min0 min v(xd0.rst) from=90u to=200u
meas tran rst_min2 min v(xd2.rst) from=90u to=200u
let fout_max_vref0_mv = fout_max0*1000
let fout_max_vref02_mv = fout_max2*1000
let rst_min_vref0_mv = rst_min0*1000
let rst_min_vref02_mv = rst_min2*1000
print fout_max_vref0_mv fout_max_vref02_mv rst_min_vref0_mv rst_min_vref02_mv
.endc
.end
