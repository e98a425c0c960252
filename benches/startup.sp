* startup.sp  V-to-I loop start-up from the disabled state

*------------------------------------------------------------------------------
* supply ramp with EN tied high, and an EN edge after a settled EN-low state
*------------------------------------------------------------------------------
* Two copies of the current generator run side by side: ga sees its supply
* ramp from 0 V in 10 us with EN following the supply, gb is powered with EN
* low for 30 us and then sees an EN edge. Every node starts at 0 V.
vdda  vdda  0     pwl(0 0 10u {vdd})
vddb  vddb  0     pwl(0 0 10u {vdd})
rena  vdda  ena   10k
venb  enb0  0     pwl(0 0 30u 0 30.002u {vdd})
renb  enb0  enb   1k
vref  vr0   0     {vref}
rrefa vr0   vrefa 20k
rrefb vr0   vrefb 20k

*------------------------------------------------------------------------------
* current generators at the nominal code, loaded as in the converter
*------------------------------------------------------------------------------
xga   vdda 0 vrefa ena 0 vdda vdda vdda 0 vdda 0 ia iba ioa vaa vaa  igen
xgb   vddb 0 vrefb enb 0 vddb vddb vddb 0 vddb 0 ib ibb iob vab vab  igen
vouta ia    0     0.2
voutb ib    0     0.2
vbca  iba   0     0.5
vbcb  ibb   0     0.5
vboa  ioa   0     0.3
vbob  iob   0     0.3

* The disabled mirror of gb leaves unit-to-cascode nodes floating near VDD,
* which stop the solver at -40 C with 'timestep too small'. 0.1 nS across
* every junction gives them a path without moving V_A.
.options gmin=1e-10

.control
set num_threads=1
save v(vaa) v(vab) v(vrefa) v(vrefb)
tran 20n 140u 0 50n

* 1 % of V_REF
let erra = abs(v(vaa)-v(vrefa))/v(vrefa)
let errb = abs(v(vab)-v(vrefb))/v(vrefb)
meas tran ta when erra=0.01 cross=last
meas tran tb when errb=0.01 cross=last
let ramp_us = ta*1e6
let edge_us = (tb-30.002u)*1e6
let settle_us = (ramp_us gt edge_us)*ramp_us + (ramp_us le edge_us)*edge_us

* 0.01 % of V_REF, against the settled V_A
* The OTA's offset alone is larger than 0.01 %, so V_A is compared with its
* own value at the end of the run.
meas tran vaa_end find v(vaa) at=139u
meas tran vab_end find v(vab) at=139u
let fina = abs(v(vaa)-vaa_end)/v(vrefa)
let finb = abs(v(vab)-vab_end)/v(vrefb)
meas tran tfa when fina=1e-4 cross=last
meas tran tfb when finb=1e-4 cross=last
let ramp_0p01pct_us = tfa*1e6
let edge_0p01pct_us = (tfb-30.002u)*1e6
let settle_0p01pct_us = (ramp_0p01pct_us gt edge_0p01pct_us)*ramp_0p01pct_us + (ramp_0p01pct_us le edge_0p01pct_us)*edge_0p01pct_us
print ramp_us edge_us settle_us ramp_0p01pct_us edge_0p01pct_us settle_0p01pct_us
.endc
.end
