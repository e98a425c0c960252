* disabled.sp  supply current with EN low

.include $ROOT/blocks/tsens.spice

*------------------------------------------------------------------------------
* supply, reference, nominal code 58, EN held low
*------------------------------------------------------------------------------
vdd   vdd   0     pwl(0 0 1u {vdd})
ven   en0   0     0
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
save i(vdd) v(fout) v(xdut.vcap)
* Taken from a transient, so no node rests on an operating point that the
* solver reached only by stepping.
tran 10n 40u 0 100n
meas tran iavg avg i(vdd) from=20u to=40u
meas tran fout_max max v(fout) from=20u to=40u
meas tran vcap_max max v(xdut.vcap) from=20u to=40u
let idd_na = -iavg*1e9
let fout_max_mv = fout_max*1000
let vcap_max_mv = vcap_max*1000
print idd_na fout_max_mv vcap_max_mv
.endc
.end
