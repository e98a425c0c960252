mirror ratio and trim steps at DC
*------------------------------------------------------------------------------
* mirror.sp  mirror ratio k and trim steps at DC
*------------------------------------------------------------------------------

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
vt6   t6    0     0
vt5   t5    0     0
vt4   t4    0     0
vt3   t3    0     0
vt2   t2    0     0
vt1   t1    0     0
vt0   t0    0     0

xm    vdd 0 vx en enb t6 t5 t4 t3 t2 t1 t0 iout idump ibc ibo  mirror

.csparam vdd_c={vdd}

.control
set num_threads=1

* output current at every code
* Each op makes a plot of its own, so its figure is carried back to the
* const plot by a variable and the op plot is destroyed.
setplot const
let iout = vector(128)
let code = 0
while code lt 128
  let level = vdd_c*(code%2)
  alter vt0 dc = $&level
  let level = vdd_c*(floor(code/2)%2)
  alter vt1 dc = $&level
  let level = vdd_c*(floor(code/4)%2)
  alter vt2 dc = $&level
  let level = vdd_c*(floor(code/8)%2)
  alter vt3 dc = $&level
  let level = vdd_c*(floor(code/16)%2)
  alter vt4 dc = $&level
  let level = vdd_c*(floor(code/32)%2)
  alter vt5 dc = $&level
  let level = vdd_c*(floor(code/64)%2)
  alter vt6 dc = $&level
  op
  let value = i(vout)*1e9
  let bias_c = i(vbc)*1e9
  let bias_o = i(vbo)*1e9
  set value = "$&value"
  set bias_c = "$&bias_c"
  set bias_o = "$&bias_o"
  set run = $curplot
  setplot const
  let iout[code] = $value
  destroy $run
  let code = code + 1
end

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
let ibc_na = $bias_c
let ibo_na = $bias_o
print k_nominal_err_pct k_zero_err_pct k_top_err_pct
print step_max_lsb step_min_lsb carry_63_lsb carry_31_lsb carry_95_lsb
print ibc_na ibo_na
.endc
.end
