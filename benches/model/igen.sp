current generator at its pins for the real-number model
*------------------------------------------------------------------------------
* igen.sp  charging current, V_A offset and start-up at igen's pins
*------------------------------------------------------------------------------
* The models, the cells and the temperatures (trim_temperature,
* temperatures, startup_temperatures) are written ahead of this deck by
* tsens.model.
.csparam supply={vdd}

*------------------------------------------------------------------------------
* stimulus
*------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ven    en0    0      dc {vdd} pwl(0 0 2u 0 2.002u {vdd})
ren    en0    en     1k
vref   vr0    0      {vref}
rref   vr0    vref   20k

* trim bits, set by alter from the control section
vt6    t6s    0      0
vt5    t5s    0      0
vt4    t4s    0      0
vt3    t3s    0      0
vt2    t2s    0      0
vt1    t1s    0      0
vt0    t0s    0      0
rt6    t6s    t6     1k
rt5    t5s    t5     1k
rt4    t4s    t4     1k
rt3    t3s    t3     1k
rt2    t2s    t2     1k
rt1    t1s    t1     1k
rt0    t0s    t0     1k

* IOUT held at a ramp level, the source being the ammeter
vout   iout   0      0.2

*------------------------------------------------------------------------------
* current generator and its loads
*------------------------------------------------------------------------------
* The comparator's input sits on the held ramp level and its bias on IBC,
* the one-shot takes IBO and the comparator's output, as in the macro.
xgen   vdd    0      vref   en     t6 t5 t4 t3 t2 t1 t0  iout   ibc    ibo    va     va  igen
xcomp  vdd    0      iout   vref   ibc    rst    en     cmp    comp
xone   vdd    0      cmp    ibo    vref   en     rst    fout   oneshot
cfout  fout   0      50f

* The one-shot's latches have no unique DC state, and the solver stalls
* between them. They are set idle, as between two periods.
.nodeset v(xone.q)=0 v(xone.qn)={vdd} v(xone.qb)={vdd} v(xone.arm)={vdd} v(xone.armb)=0
.nodeset v(xone.rstb)={vdd} v(rst)=0 v(xone.done)={vdd} v(xone.det2)={vdd} v(xone.nok)=0
.nodeset v(xone.refok)={vdd} v(xone.vddl)={vdd} v(xone.enb)=0 v(xone.foutb)={vdd} v(fout)=0

* wire estimates, as in the macro
cwref  vref   0      40f
cwrst  rst    0      15f
cwcmp  cmp    0      5f
cwibc  ibc    0      10f
cwibo  ibo    0      10f

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1

* code 0 and each bit alone at the trim temperature
option temp=$trim_temperature
echo "temp_c = $trim_temperature"
foreach code 0 1 2 4 8 16 32 64
  foreach bit 0 1 2 3 4 5 6
    let high = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let value = high*supply
    alter vt$bit dc=$&value
  end
  op
  let trim_$code = i(vout)
  print trim_$code
  destroy all
end

* both ends of the code range and the nominal code at every temperature
foreach temp_c $temperatures
  option temp=$temp_c
  echo "temp_c = $temp_c"
  foreach code 0 127 58
    foreach bit 0 1 2 3 4 5 6
      let high = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
      let value = high*supply
      alter vt$bit dc=$&value
    end
    op
    let iout_$code = i(vout)
    print iout_$code
  end

  * V_A against the reference at the VREF pin
  let va_offset_v = v(va)-v(vref)
  print va_offset_v

  * nominal code over the ramp
  * Small steps keep the one-shot's latches on their branch, and the sweep
  * stops short of V_REF, where the comparator sits at its trip point.
  dc vout 0 0.38 0.02
  let iout_ramp_start = i(vout)[0]
  let iout_ramp_mean = 1/mean(1/i(vout))
  print iout_ramp_start iout_ramp_mean
  destroy all
end

* start-up from the EN-low state, V_A within 1 % of its end value
* tsens.model checks the end value against the operating point.
alter ven dc=0
foreach temp_c $startup_temperatures
  option temp=$temp_c
  echo "temp_c = $temp_c"
  tran 20n 80u 0 100n
  meas tran va_end find v(va) at=80u
  let error = abs(v(va)/va_end-1)
  meas tran settled when error=0.01 cross=last
  let start_s = settled-2.002u
  let va_end_v = va_end
  print start_s va_end_v
  destroy all
end
.endc
.end
