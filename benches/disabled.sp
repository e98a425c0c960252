* disabled.sp  supply current with EN low, at trim codes 0, 58 and 127

.include $ROOT/blocks/tsens.spice

*------------------------------------------------------------------------------
* three converters, each on its own supply source, EN held low
*------------------------------------------------------------------------------
* Codes 0 and 127 leave every trim inverter in one state, 58 is the nominal
* code; idd_na is the worst of the three.
vdd   vdd   0     pwl(0 0 1u {vdd})
va0   vdd   vd0   0
va1   vdd   vd1   0
va2   vdd   vd2   0
ven   en0   0     0
ren   en0   en    1k
vref  vr0   0     {vref}
rref  vr0   vref  20k
vhi   hi    0     {vdd}
vlo   lo    0     0

*     supply            code 0                   fout
xc0   vd0 0 vref en lo lo lo lo lo lo lo fout0  tsens
*     code 58 = 0111010
xc1   vd1 0 vref en lo hi hi hi lo hi lo fout1  tsens
*     code 127
xc2   vd2 0 vref en hi hi hi hi hi hi hi fout2  tsens
co0   fout0 0     50f
co1   fout1 0     50f
co2   fout2 0     50f

.control
set num_threads=1
save i(va0) i(va1) i(va2) v(fout0) v(fout1) v(fout2) v(xc1.vcap)
* Taken from a transient, so no node rests on an operating point that the
* solver reached only by stepping.
tran 10n 40u 0 100n
meas tran i0 avg i(va0) from=20u to=40u
meas tran i1 avg i(va1) from=20u to=40u
meas tran i2 avg i(va2) from=20u to=40u
meas tran f0 max v(fout0) from=20u to=40u
meas tran f1 max v(fout1) from=20u to=40u
meas tran f2 max v(fout2) from=20u to=40u
meas tran vcap_max max v(xc1.vcap) from=20u to=40u
let idd_code0_na = i0*1e9
let idd_code58_na = i1*1e9
let idd_code127_na = i2*1e9
compose idd_all values $&idd_code0_na $&idd_code58_na $&idd_code127_na
let idd_na = vecmax(idd_all)
compose fout_all values $&f0 $&f1 $&f2
let fout_max_mv = 1000*vecmax(fout_all)
let vcap_max_mv = vcap_max*1000
print idd_code0_na idd_code58_na idd_code127_na idd_na fout_max_mv vcap_max_mv
.endc
.end
