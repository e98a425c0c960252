detector testbench
*------------------------------------------------------------------------------
* detector.sp  reference detector of the one-shot, V_REF swept at DC
*------------------------------------------------------------------------------
* The one-shot sits idle with IN low, so only its reference detector acts on
* RST. V_REF is swept up from 0.1 V behind its 20 kohm; the threshold is the
* V_REF at which RST falls, and offset_mv is that threshold less 3/13 of the
* supply, the divider's ratio.
.csparam supply={vdd}

vdd    vdd    0      {vdd}
ven    en     0      {vdd}
vin    in     0      0
vdet   vd0    0      0.1
rdet   vd0    vref   20k
xos    vdd    0      in     ib     vref   en     rst    fout   oneshot
cib    ib     0      80f
crst   rst    0      30f
cfout  fout   0      50f
.nodeset v(xos.q)=0 v(xos.qn)={vdd} v(xos.qb)={vdd} v(xos.arm)={vdd} v(xos.armb)=0
.nodeset v(xos.done)={vdd} v(xos.det2)={vdd} v(xos.vddl)={vdd} v(xos.enb)=0

.control
set num_threads=1
let half = supply/2
save v(rst) i(vdd)
dc vdet 0.1 0.45 0.0005
meas dc thr_v when v(rst)=$&half fall=1
meas dc idd_a find i(vdd) at=0.4
let threshold_mv = thr_v*1000
let offset_mv = threshold_mv - 1000*supply*3/13
let idd_on_na = -idd_a*1e9
print threshold_mv offset_mv idd_on_na
.endc
.end
