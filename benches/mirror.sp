mirror ratio and trim steps at DC
*------------------------------------------------------------------------------
* mirror.sp  mirror ratio k and trim steps at DC
*------------------------------------------------------------------------------

* The mirror is part of the listed cell igen, not a cell of its own, so the
* deck includes its schematic. It runs on that schematic even once igen is
* extracted.
.include $ROOT/blocks/mirror.spice

*------------------------------------------------------------------------------
* supply, 2.0 uA into the master, output held at mid-ramp
*------------------------------------------------------------------------------
vdd   vdd   0     {vdd}
ven   en    0     {vdd}
venb  enb   0     0
iref  vx    0     2u
vout  iout  0     0.2
vbc   ibc   0     0.5
vbo   ibo   0     0.3

* code from one swept source, bit b high when floor(code/2^b) is odd
vcode code  0     0
bt6   t6    0     v = {vdd}*(floor(v(code)/64+1e-6) - 2*floor(v(code)/128+1e-6))
bt5   t5    0     v = {vdd}*(floor(v(code)/32+1e-6) - 2*floor(v(code)/64+1e-6))
bt4   t4    0     v = {vdd}*(floor(v(code)/16+1e-6) - 2*floor(v(code)/32+1e-6))
bt3   t3    0     v = {vdd}*(floor(v(code)/8+1e-6) - 2*floor(v(code)/16+1e-6))
bt2   t2    0     v = {vdd}*(floor(v(code)/4+1e-6) - 2*floor(v(code)/8+1e-6))
bt1   t1    0     v = {vdd}*(floor(v(code)/2+1e-6) - 2*floor(v(code)/4+1e-6))
bt0   t0    0     v = {vdd}*(floor(v(code)/1+1e-6) - 2*floor(v(code)/2+1e-6))

xm    vdd 0 vx en enb t6 t5 t4 t3 t2 t1 t0 iout idump ibc ibo  mirror


.control
set num_threads=1

* output current at every code
dc vcode 0 127 1
let iout = i(vout)*1e9

* ratio at the nominal code and at the ends, against (167 + code)/576
let k_nominal_err_pct = 100*(iout[58]/2000*576/225 - 1)
let k_zero_err_pct = 100*(iout[0]/2000*576/167 - 1)
let k_top_err_pct = 100*(iout[127]/2000*576/294 - 1)

* steps in LSB of the mean step, worst of all codes and at each carry
let lsb = (iout[127]-iout[0])/127
let steps = vector(127)
let index = 0
while index lt 127
  let steps[index] = (iout[index+1]-iout[index])/lsb
  let index = index + 1
end
let step_max_lsb = vecmax(steps)
let step_min_lsb = vecmin(steps)
let carry_63_lsb = steps[63]
let carry_31_lsb = steps[31]
let carry_95_lsb = steps[95]
let ibc_na = i(vbc)[0]*1e9
let ibo_na = i(vbo)[0]*1e9

* saturation of the master's unit and of its cascode, code 0
let vsd_unit_mv = (v(vdd)[0]-v(xm.nm)[0])*1e3
let vsd_cascode_mv = (v(xm.nm)[0]-v(vx)[0])*1e3
let vsd_unit_mismatch_mv = (v(xm.nm)[0]-v(xm.nb)[0])*1e3
print k_nominal_err_pct k_zero_err_pct k_top_err_pct
print step_max_lsb step_min_lsb carry_63_lsb carry_31_lsb carry_95_lsb
print ibc_na ibo_na vsd_unit_mv vsd_cascode_mv vsd_unit_mismatch_mv
.endc
.end
