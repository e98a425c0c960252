* loop.sp  V-to-I loop gain, broken at the OTA input

*------------------------------------------------------------------------------
* supply, reference, trim
*------------------------------------------------------------------------------
vdd   vdd   0     {vdd}
ven   en    0     {vdd}
vref  vr0   0     {vref}
rref  vr0   vref  20k
vt6   t6    0     0
vt5   t5    0     {vdd}
vt4   t4    0     {vdd}
vt3   t3    0     {vdd}
vt2   t2    0     0
vt1   t1    0     {vdd}
vt0   t0    0     0

*------------------------------------------------------------------------------
* current generator, loop broken at its sense pin
*------------------------------------------------------------------------------
* VS is fed from VA through a series source, exact here because VS drives
* only the OTA gate. Every gate of the array stays on VX inside igen.
xg    vdd 0 vref en t6 t5 t4 t3 t2 t1 t0 iout ibc ibo va vs  igen
vinj  vs    va    dc 0 ac 1
vout  iout  0     0.2
vbc   ibc   0     0.5
vbo   ibo   0     0.3

.control
set num_threads=1
* The operating point comes from a 150 us start-up transient: Newton alone
* can land on the wrong side of the loop's slow states.
optran 0 0 0 100n 150u 0
op
let offset_mv = (v(va)-v(vref))*1000
let vg_mv = v(xg.vg)*1000
let igen_idd_ua = -i(vdd)*1e6
print offset_mv vg_mv igen_idd_ua
ac dec 40 10 100meg
let lg = -v(va)/v(vs)
let mag = db(lg)
let ph = 180/pi*cph(lg)
meas ac fc when mag=0 fall=1
meas ac phc find ph at=fc
meas ac f180 when ph=-180 fall=1
meas ac gm_at find mag at=f180
let pm_deg = phc+180
let fc_khz = fc/1000
let gm_db = -gm_at
print pm_deg fc_khz gm_db
.endc
.end
