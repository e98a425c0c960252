one-shot pulse, reset logic and reference detector for the real-number model
*------------------------------------------------------------------------------
* oneshot.sp  pulse, level path and reference threshold on igen's IBO
*------------------------------------------------------------------------------
* The models, the cells and the temperatures (temperatures) are written
* ahead of this deck by tsens.model.
.csparam supply={vdd}
.csparam reference={vref}

*------------------------------------------------------------------------------
* stimulus
*------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ven    en     0      {vdd}

* reference behind 20 kohm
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

* comparator output, through an inverter sized as the comparator's own
* IN rises 50 ns after the start and is held past the one-shot pulse, so
* the pulse ends on FOUT and the level path then ends the reset on RST.
vin    inb    0      pwl(0 {vdd} 50n {vdd} 52n 0 500n 0 502n {vdd})
xpin   in     inb    vdd    vdd    sg13_lv_pmos w=0.5u l=0.3u
xnin   in     inb    0      0      sg13_lv_nmos w=0.5u l=0.13u

*------------------------------------------------------------------------------
* one-shot and its loads
*------------------------------------------------------------------------------
* IBO of igen times the pulse, and RST drives the ramp's switch and the
* comparator's reset as in the macro. The comparator's output is left on
* its wire load, since IN comes from the stimulus.
xgen   vdd    0      vref   en     t6 t5 t4 t3 t2 t1 t0  vcap   ibc    ibo    va     va  igen
xone   vdd    0      in     ibo    vref   en     rst    fout   oneshot
xramp  vcap   rst    0      ramp
xcomp  vdd    0      vcap   vref   ibc    rst    en     cmp    comp
cfout  fout   0      50f

* detector copy on a reference of its own, swept at DC
* The copy sits idle with IN low, so only its reference detector acts on
* its RST, and the sweep leaves igen and the one-shot under test alone.
vdet   vd0    0      {vref}
rdet   vd0    vdet   20k
xdet   vdd    0      0      ibd    vdet   en     rstd   foutd  oneshot
cibd   ibd    0      10f
crstd  rstd   0      15f
cfoutd foutd  0      50f

* wire estimates, as in the macro
cwcap  vcap   0      60f
cwref  vref   0      40f
cwrst  rst    0      15f
cwin   in     0      5f
cwcmp  cmp    0      5f
cwibc  ibc    0      10f
cwibo  ibo    0      10f

* The reset empties VCAP from V_REF, as in the loop, because the swing of
* IOUT kicks the mirror's gates and moves IBO during the pulse. VCAP starts
* at V_REF with the one-shot idle, and IN rises 50 ns later.
.ic v(vcap)={vref}
.nodeset v(xone.q)=0 v(xone.qn)={vdd} v(xone.qb)={vdd} v(xone.arm)={vdd} v(xone.armb)=0
.nodeset v(xone.rstb)={vdd} v(rst)=0 v(xone.done)={vdd} v(xone.det2)={vdd} v(xone.nok)=0
.nodeset v(xone.refok)={vdd} v(xone.vddl)={vdd} v(xone.enb)=0 v(xone.foutb)={vdd} v(fout)=0
.nodeset v(xdet.q)=0 v(xdet.qn)={vdd} v(xdet.qb)={vdd} v(xdet.arm)={vdd} v(xdet.armb)=0
.nodeset v(xdet.rstb)={vdd} v(rstd)=0 v(xdet.done)={vdd} v(xdet.det2)={vdd} v(xdet.nok)=0
.nodeset v(xdet.refok)={vdd} v(xdet.vddl)={vdd} v(xdet.enb)=0 v(xdet.foutb)={vdd} v(foutd)=0

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
let half = supply/2

foreach temp_c $temperatures
  option temp=$temp_c
  echo "temp_c = $temp_c"
  save v(in) v(rst) v(fout) v(rstd)
  tran 2n 0.55u 0 50n

  * pulse from IN to the fall of FOUT, then RST after IN falls
  meas tran set when v(in)=$&half rise=1
  meas tran pulse_end when v(fout)=$&half fall=1
  meas tran held when v(in)=$&half fall=1
  meas tran released when v(rst)=$&half fall=1 td=$&set
  let t_pulse_s = pulse_end-set
  let t_logic_s = released-held
  let in_high_s = held-set
  print t_pulse_s t_logic_s in_high_s

  * reference detector on a rising reference, RST at half the supply
  dc vdet 0.05 $&reference 0.01
  meas dc vref_detect_v when v(rstd)=$&half fall=1
  print vref_detect_v
  destroy all
end
.endc
.end
