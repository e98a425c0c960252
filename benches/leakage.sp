* leakage.sp  charge-current error on VCAP from leakage

*------------------------------------------------------------------------------
* current generator at code 6, ramp with its switch off, VCAP swept
*------------------------------------------------------------------------------
* Code 6 is where the trim lands at fast_hot (trim bench), so most legs are
* off and steered to the dump node. The ramp voltage is swept over its range.
vdd   vdd   0     {vdd}
ven   en    0     {vdd}
vref  vr0   0     {vref}
rref  vr0   vref  20k
vrst  rst   0     0
vt6   t6    0     0
vt5   t5    0     0
vt4   t4    0     0
vt3   t3    0     0
vt2   t2    0     {vdd}
vt1   t1    0     {vdd}
vt0   t0    0     0

xgen  vdd 0 vref en t6 t5 t4 t3 t2 t1 t0 iout ibc ibo va va  igen
xramp cap rst 0  ramp
vmir  iout  vcap  0
vsw   cap   vcap  0
vcap  vcap  0     0.2
vbc   ibc   0     0.5
vbo   ibo   0     0.3

.control
set num_threads=1
dc vcap 0 0.42 0.01
let icharge = i(vmir)
let ileak = -i(vsw)
let inet = icharge - ileak
let imid = inet[20]
let error_pct = 100*(inet - imid)/imid
meas dc icharge_mid find icharge at=0.2
meas dc ileak_max max ileak
let leak_mean_pct = mean(error_pct)
let leak_worst_pct = vecmax(abs(error_pct))
let charge_na = icharge_mid*1e9
let switch_leak_na = ileak_max*1e9
print charge_na switch_leak_na leak_mean_pct leak_worst_pct
.endc
.end
