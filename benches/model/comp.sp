comparator delay and recovery for the real-number model
*------------------------------------------------------------------------------
* comp.sp  comparator on the real ramp, in the converter loop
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

*------------------------------------------------------------------------------
* comparator in the loop
*------------------------------------------------------------------------------
* igen charges the ramp, the comparator drives the one-shot, and the
* one-shot's RST resets the ramp and the comparator, as in the macro.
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

* The loop has no DC state. The operating point holds VCAP empty and the
* one-shot idle, as just after a reset, and the first ramp starts at 0 s
* with the V-to-I loop already settled.
.ic v(vcap)=0
.nodeset v(xone.q)=0 v(xone.qn)={vdd} v(xone.qb)={vdd} v(xone.arm)={vdd} v(xone.armb)=0
.nodeset v(xone.rstb)={vdd} v(rst)=0 v(xone.done)={vdd} v(xone.det2)={vdd} v(xone.nok)=0
.nodeset v(xone.refok)={vdd} v(xone.vddl)={vdd} v(xone.enb)=0 v(xone.foutb)={vdd} v(fout)=0

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
let half = supply/2
* In the loop the one-shot latches on a runt of OUT and resets the
* comparator at once: at fast_hot and 100 C, OUT peaks at 0.30 V. Its edge
* passes 0 to 0.2 V in a few ps, so the trip is read at 15 % of the supply.
let trip = 0.15*supply

foreach temp_c $temperatures
  option temp=$temp_c
  echo "temp_c = $temp_c"
  save v(vcap) v(vref) v(cmp) v(rst) v(xcomp.out2) v(xcomp.mirror2)
  tran 2n 9u 0 20n

  * delay from the crossing of the reference pin to OUT
  let over = v(vcap)-v(vref)
  meas tran crossed when over=0 rise=1
  meas tran tripped when v(cmp)=$&trip rise=1
  let t_rise_s = tripped-crossed

  * recovery: stage 2 back under the trip level of stage 3
  let decision = v(xcomp.out2)-v(xcomp.mirror2)
  meas tran recovered when decision=0 fall=1 td=$&tripped
  let t_fall_s = recovered-tripped

  * the reset in the loop, for reference
  meas tran reset_on when v(rst)=$&half rise=1 td=$&crossed
  meas tran reset_off when v(rst)=$&half fall=1 td=$&reset_on
  let reset_s = reset_off-tripped
  print t_rise_s t_fall_s reset_s
  destroy all
end
.endc
.end
