comparator on the converter's own ramp, reference and one-shot
*------------------------------------------------------------------------------
* comp.sp  comparator in the converter loop, offset and cycles
*------------------------------------------------------------------------------
.csparam vdd_c={vdd}

*------------------------------------------------------------------------------
* stimulus
*------------------------------------------------------------------------------

* supplies and enable; dc values serve the offset sweep
vdd    vdd    0      dc {vdd} pwl(0 0 1u {vdd})
vddc   vdd    vddc   0
ven    en0    0      dc {vdd} pwl(0 0 3u 0 3.002u {vdd} 150u {vdd} 150.002u 0)
ren    en0    en     1k

* reference behind 20 kohm, nominal code 58
vref   vr0    0      {vref}
rref   vr0    vref   20k
vt6    t6     0      0
vt5    t5     0      {vdd}
vt4    t4     0      {vdd}
vt3    t3     0      {vdd}
vt2    t2     0      0
vt1    t1     0      {vdd}
vt0    t0     0      0

* current generator, ramp and one-shot as in the macro
xgen   vdd    0      vref   en     t6 t5 t4 t3 t2 t1 t0  vcap   ibc    ibo    va     va  igen
xramp  vcap   rst    0      ramp
xone   vdd    0      outs   ibo    vref   en     rst    fout  oneshot
vibc   ibc    ibd    0
cfout  fout   0      50f

* comparator under test
* The offset sweep moves INP from the ramp to a source on VREF, ties the
* comparator's RST low and the one-shot's IN low, so the offset is the one
* of this same instance and the one-shot's latches stay still.
rin    vcap   inp    1
rsw    vsw    inp    1e12
vsw    vsw    vref   0
rrc    rst    rstc   1
rrg    rstc   0      1e12
rout   out    outs   1
rog    outs   0      1e12
xcomp  vddc   0      inp    vref   ibd    rstc   en     out    comp

* wire estimates
cwcap  vcap   0      60f
cwref  vref   0      40f
cwrst  rst    0      15f
cwcmp  out    0      5f
cwibc  ibc    0      10f
cwibo  ibo    0      10f

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vcap) v(vref) v(inp) v(out) v(rst) v(va) i(vddc) i(vibc)
+ v(xcomp.tail1)

* static offset
let half = vdd_c/2
set hv = "$&half"
alter rin r=1e12
alter rsw r=1
alter rrc r=1e12
alter rrg r=1
alter rout r=1e12
alter rog r=1
dc vsw -30m 30m 50u
meas dc vtrip when v(out)=$hv rise=1 > /dev/null
set os = "$&vtrip"
let offset_mv = vtrip*1e3
echo "offset_mv = $&offset_mv"
alter rin r=1
alter rsw r=1e12
alter rrc r=1
alter rrg r=1e12
alter rout r=1
alter rog r=1e12

tran 1n 154u 0 10n
let half = vdd_c/2
let lo = 0.1*vdd_c
let hi = 0.9*vdd_c

* cycles 4 and 5 after 100 us, at the static trip level
let vtr = v(vref)+$os
meas tran tc4 when v(vcap)=vtr rise=4 td=100u > /dev/null
meas tran tc5 when v(vcap)=vtr rise=5 td=100u > /dev/null
let tw = tc4-0.5u
meas tran to4 when v(out)=$hv rise=1 td=$&tw > /dev/null
meas tran t10 when v(out)=$&lo rise=1 td=$&tw > /dev/null
meas tran t90 when v(out)=$&hi rise=1 td=$&tw > /dev/null
meas tran tr4 when v(rst)=$hv rise=1 td=$&tw > /dev/null
meas tran tf4 when v(rst)=$hv fall=1 td=$&tr4 > /dev/null
let tw = tc5-0.5u
meas tran to5 when v(out)=$hv rise=1 td=$&tw > /dev/null
let delay_ns = (to4-tc4)*1e9
let delay_next_ns = (to5-tc5)*1e9
let rise_ns = (t90-t10)*1e9
let logic_ns = (tr4-to4)*1e9
let reset_ns = (tf4-tr4)*1e9
echo "delay_ns = $&delay_ns"
echo "delay_next_ns = $&delay_next_ns"
echo "rise_ns = $&rise_ns"
echo "logic_ns = $&logic_ns"
echo "reset_ns = $&reset_ns"

* state at the end of the reset
meas tran vce find v(vcap) at=$&tf4 > /dev/null
meas tran voe find v(out) at=$&tf4 > /dev/null
let vcap_end_mv = vce*1e3
let out_release_mv = voe*1e3
echo "vcap_end_mv = $&vcap_end_mv"
echo "out_release_mv = $&out_release_mv"

* V_A before the crossing and its dip after the reset
let tb = tr4+2u
meas tran va0 find v(va) at=$&tc4 > /dev/null
meas tran vamin min v(va) from=$&tr4 to=$&tb > /dev/null
let va_dip_pct = (vamin-va0)/va0*100
echo "va_dip_pct = $&va_dip_pct"

* ramp slope and period
let ta = tc4-1.2u
let tb = tc4-0.2u
meas tran vsa find v(vcap) at=$&ta > /dev/null
meas tran vsb find v(vcap) at=$&tb > /dev/null
let slope_mv_us = (vsb-vsa)*1e3
let period_us = (tc5-tc4)*1e6
echo "slope_mv_us = $&slope_mv_us"
echo "period_us = $&period_us"

* supply over one cycle, bias leg included
meas tran idd avg i(vddc) from=$&tc4 to=$&tc5 > /dev/null
meas tran iib avg i(vibc) from=$&tc4 to=$&tc5 > /dev/null
let idd_ua = (idd+iib)*1e6
let ib_na = iib*1e9
echo "idd_ua = $&idd_ua"
echo "ib_na = $&ib_na"

* headroom at the crossing
meas tran vtl find v(xcomp.tail1) at=$&tc4 > /dev/null
meas tran vrf find v(vref) at=$&tc4 > /dev/null
let vsg_pair_mv = (vtl-vrf)*1e3
let vsd_tail_mv = (vdd_c-vtl)*1e3
echo "vsg_pair_mv = $&vsg_pair_mv"
echo "vsd_tail_mv = $&vsd_tail_mv"

* kickback on VREF from 1 us before the crossing to the reset
let ta = tc4-1u
meas tran vkmax max v(vref) from=$&ta to=$&tr4 > /dev/null
meas tran vkmin min v(vref) from=$&ta to=$&tr4 > /dev/null
let kick_mv = (vkmax-vkmin)*1e3
echo "kick_mv = $&kick_mv"

* disabled
meas tran ioff avg i(vddc) from=152u to=154u > /dev/null
meas tran voff max v(out) from=152u to=154u > /dev/null
let idd_off_na = ioff*1e9
let out_off_mv = voff*1e3
echo "idd_off_na = $&idd_off_na"
echo "out_off_mv = $&out_off_mv"
.endc
.end
