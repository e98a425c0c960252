comparator on a real ramp
*------------------------------------------------------------------------------
* comp.sp  comparator on the timing ramp, several cycles
*------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.4
.include ../blocks/ramp.spice
.include ../blocks/comp.spice

*------------------------------------------------------------------------------
* stimulus
*------------------------------------------------------------------------------

* supplies, enable falls at 40 us for the disabled current
vdd    vdd    0      {vdd}
vddc   vdd    vddc   0
ven    en     0      pwl(0 {vdd} 40u {vdd} 40.001u 0)

* reference current: vref across 200 kohm of rsil
vr     rr     0      {vref}
xrr    rr     rrs    0      rsil w=0.5u l=14.5m
vrs    rrs    0      0

* ramp source: 0.42 of the reference into a cascoded PMOS mirror
bramp  pdr    0      i = 0.42*i(vrs)*v(en)/{vdd}
xmrd   pdr    pdr    vdd    vdd    sg13_lv_pmos w=2u l=2u
xmrm   mr     pdr    vdd    vdd    sg13_lv_pmos w=2u l=2u
bcr    pcr    0      v = v(pdr)-0.3
xmrc   vcap   pcr    mr     vdd    sg13_lv_pmos w=2u l=1u
xramp  vcap   rst    0      ramp

* bias: 0.075 of the reference, cascoded PMOS leg, zero when disabled
bbias  pdb    0      i = 0.075*i(vrs)*v(en)/{vdd}
xmbd   pdb    pdb    vdd    vdd    sg13_lv_pmos w=1u l=4u
xmbm   mb     pdb    vdd    vdd    sg13_lv_pmos w=1u l=4u
bcb    pcb    0      v = v(pdb)-0.3
xmbc   ibs    pcb    mb     vdd    sg13_lv_pmos w=1u l=1u
vibs   ibs    ib     0

* reference node: 20 kohm and 2 pF
vref   vrefs  0      {vref}
rref   vrefs  inn    20k
xcref  inn    0      cap_cmim w=36.5u l=36.5u

* one-shot stand-in: 150 ns reset 20 ns after OUT rises, 1 ns edges, 1 kohm
aos    out    0      0      rsto   oneshot150
.model oneshot150 oneshot(cntl_array=[0 1] pw_array=[150n 150n] clk_trig={vdd/2}
+ pos_edge_trig=TRUE out_low=0 out_high={vdd} rise_time=1n fall_time=1n
+ rise_delay=20n fall_delay=1n retrig=FALSE)
* start-up reset; its dc value is 0 so that the offset sweep runs with RST low
vrst0  rst0   0      dc 0 pulse({vdd} 0 150n 1n 1n 1 2)
brst   rstd   0      v = max(v(rsto), v(rst0))
rrst   rstd   rst    1k

* device under test and its load, the one-shot input inverter
* The dc sweep for the static offset swaps rin and rdc, so the offset is the
* one of this same instance, mismatch included.
rin    vcap   inp    1
rdc    inpd   inp    1e12
vsw    inpd   vrefs  0
xdut   vddc   0      inp    inn    ib     rst    en     out    comp
xmlp   outl   out    vdd    vdd    sg13_lv_pmos w=1u l=0.13u
xmln   outl   out    0      0      sg13_lv_nmos w=0.5u l=0.13u
cl     out    0      10f

.csparam vdd_c={vdd}

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vcap) v(inn) v(out) v(rst) i(vddc) i(vibs) v(ib) v(xdut.tail1)
+ v(xdut.out1) v(xdut.mirror1) v(xdut.out2) v(xdut.mirror2) v(xdut.out3)

* static offset of the same instance, ramp disconnected
let half = vdd_c/2
set hv = "$&half"
alter rin r=1e12
alter rdc r=1
dc vsw -60m 60m 20u
meas dc vtrip when v(out)=$hv rise=1 > /dev/null
let offset_mv = vtrip*1e3
set os = "$&vtrip"
echo "offset_mv = $&offset_mv"
alter rin r=1
alter rdc r=1e12

tran 0.2n 48u 0 2n
let half = vdd_c/2

* crossings of the static trip level, INN plus the offset
let vtr = v(inn)+$os
meas tran tc   when v(vcap)=vtr rise=4 > /dev/null
meas tran to   when v(out)=$hv rise=4 > /dev/null
meas tran tc5  when v(vcap)=vtr rise=5 > /dev/null
meas tran to5  when v(out)=$hv rise=5 > /dev/null
meas tran tc3  when v(vcap)=vtr rise=3 > /dev/null

* ramp slope before the crossing and period
let ta = tc-200n
let tb = tc-20n
meas tran va   find v(vcap) at=$&ta > /dev/null
meas tran vb   find v(vcap) at=$&tb > /dev/null
let slope = (vb-va)/180n
let slope_mv_us = slope*1e-3
let period_us = (tc5-tc3)/2*1e6
echo "slope_mv_us = $&slope_mv_us"
echo "period_us = $&period_us"

* delay from INP crossing INN; the offset term keeps it defined when the
* offset is negative and the ramp never reaches INN
let delay_dyn_ns = (to-tc)*1e9
let delay_ns = delay_dyn_ns+$os/slope*1e9
let delay_next_ns = (to5-tc5)*1e9+$os/slope*1e9
echo "delay_ns = $&delay_ns"
echo "delay_next_ns = $&delay_next_ns"
echo "delay_dyn_ns = $&delay_dyn_ns"

* supply current over one cycle, bias leg included
meas tran idd  avg i(vddc) from=$&tc3 to=$&tc > /dev/null
meas tran iib  avg i(vibs) from=$&tc3 to=$&tc > /dev/null
let idd_ua = (idd+iib)*1e6
let ib_na = iib*1e9
echo "idd_ua = $&idd_ua"
echo "ib_na = $&ib_na"

* headroom at the crossing
meas tran vt   find v(xdut.tail1) at=$&tc > /dev/null
meas tran vn   find v(inn) at=$&tc > /dev/null
meas tran vib  find v(ib) at=$&tc > /dev/null
let vsg_pair_mv = (vt-vn)*1e3
let vsd_tail_mv = (vdd_c-vt)*1e3
let vib_margin_mv = (vdd_c-vib)*1e3
echo "vsg_pair_mv = $&vsg_pair_mv"
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "vib_margin_mv = $&vib_margin_mv"

* recovery: OUT low after the reset edge, state when the reset ends
meas tran tr   when v(rst)=$hv rise=4 > /dev/null
meas tran tol  when v(out)=$hv fall=4 > /dev/null
meas tran trf  when v(rst)=$hv fall=5 > /dev/null
meas tran vo   find v(out) at=$&trf > /dev/null
meas tran vo3  find v(xdut.out3) at=$&trf > /dev/null
meas tran vo1  find v(xdut.out1) at=$&trf > /dev/null
meas tran vm1  find v(xdut.mirror1) at=$&trf > /dev/null
meas tran vo2  find v(xdut.out2) at=$&trf > /dev/null
meas tran vm2  find v(xdut.mirror2) at=$&trf > /dev/null
let out_fall_ns = (tol-tr)*1e9
let reset_ns = (trf-tr)*1e9
let out_release_mv = vo*1e3
let out3_release_mv = (vdd_c-vo3)*1e3
let out1_release_mv = (vo1-vm1)*1e3
let out2_release_mv = (vo2-vm2)*1e3
echo "out_fall_ns = $&out_fall_ns"
echo "reset_ns = $&reset_ns"
echo "out_release_mv = $&out_release_mv"
echo "out3_release_mv = $&out3_release_mv"
echo "out1_release_mv = $&out1_release_mv"
echo "out2_release_mv = $&out2_release_mv"

* kickback on the reference node over one cycle
meas tran vinmax max v(inn) from=$&tc3 to=$&tc > /dev/null
meas tran vinmin min v(inn) from=$&tc3 to=$&tc > /dev/null
let kick_mv = (vinmax-vinmin)*1e3
echo "kick_mv = $&kick_mv"

* disabled
meas tran ioff avg i(vddc) from=44u to=48u > /dev/null
meas tran voff max v(out) from=44u to=48u > /dev/null
let idd_off_na = ioff*1e9
let out_off_mv = voff*1e3
echo "idd_off_na = $&idd_off_na"
echo "out_off_mv = $&out_off_mv"
.endc
.end
