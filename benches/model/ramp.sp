timing capacitor on VCAP for the real-number model
*------------------------------------------------------------------------------
* ramp.sp  loaded ramp charged by igen, slope and ramp time
*------------------------------------------------------------------------------
* The models, the cells and the temperatures (temperatures) are written
* ahead of this deck by tsens.model.
.csparam supply={vdd}

*------------------------------------------------------------------------------
* stimulus
*------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ven    en     0      {vdd}
vref   vr0    0      {vref}
rref   vr0    vref   20k

* nominal code 58
vt6    t6     0      0
vt5    t5     0      {vdd}
vt4    t4     0      {vdd}
vt3    t3     0      {vdd}
vt2    t2     0      0
vt1    t1     0      {vdd}
vt0    t0     0      0

* VCAP held at 0 V from the operating point by the bench's switch, released
* at 1 us; the one-shot's own reset ends the first ramp, as in the macro
vhold  hold   0      pwl(0 {vdd} 1u {vdd} 1.002u 0)
shold  vcap   0      hold   0      hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=100 roff=1e13

*------------------------------------------------------------------------------
* ramp and its loads
*------------------------------------------------------------------------------
* igen charges the ramp through its IOUT pin, and the comparator's input
* loads it. The one-shot takes IBO and the comparator's output and resets
* the ramp and the comparator, so the second ramp starts from a reset of
* the pulse's length, as every ramp of the running converter does. The
* first ramp starts from a VCAP held since the operating point, and its
* comparator input pair from a settled tail: it ran 0.9 % longer than the
* ramps in the converter once the pair was 24 um2 and the pulse 151 ns
* (design failures 6.5), so the figures are of the second ramp.
xgen   vdd    0      vref   en     t6 t5 t4 t3 t2 t1 t0  vcap   ibc    ibo    va     va  igen
xramp  vcap   rst    0      ramp
xcomp  vdd    0      vcap   vref   ibc    rst    en     cmp    comp
xone   vdd    0      cmp    ibo    vref   en     rst    fout   oneshot
cfout  fout   0      50f

* wire estimates, as in the macro
cwcap  vcap   0      60f
cwref  vref   0      40f
cwrst  rst    0      15f
cwcmp  cmp    0      5f
cwibc  ibc    0      10f
cwibo  ibo    0      10f

* one-shot idle at the operating point, as between two periods
.nodeset v(xone.q)=0 v(xone.qn)={vdd} v(xone.qb)={vdd} v(xone.arm)={vdd} v(xone.armb)=0
.nodeset v(xone.rstb)={vdd} v(rst)=0 v(xone.done)={vdd} v(xone.det2)={vdd} v(xone.nok)=0
.nodeset v(xone.refok)={vdd} v(xone.vddl)={vdd} v(xone.enb)=0 v(xone.foutb)={vdd} v(fout)=0

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
let half = supply/2

foreach temp_c $temperatures
  option temp=$temp_c
  echo "temp_c = $temp_c"
  save v(vcap) v(vref) v(rst)
  tran 5n 20u 0 50n

  * the second ramp, which ends by 16 us at slow_cold, 100 C: release at the
  * fall of the one-shot's reset, mid-ramp slope and crossing of the
  * reference pin
  let over = v(vcap)-v(vref)
  meas tran released when v(rst)=$&half fall=1
  meas tran low when v(vcap)=0.1 rise=2
  meas tran high when v(vcap)=0.3 rise=2
  meas tran crossed when over=0 rise=2
  meas tran vref_cross find v(vref) at=crossed
  let slope_v_s = 0.2/(high-low)
  let ramp_s = crossed-released
  print slope_v_s ramp_s vref_cross
  destroy all
end
.endc
.end
