comparator and V_A noise for the period-jitter estimate
*------------------------------------------------------------------------------
* noise.sp  comparator and V-to-I noise turned into period jitter
*------------------------------------------------------------------------------
.csparam vdd_c={vdd}

*------------------------------------------------------------------------------
* stimulus
*------------------------------------------------------------------------------
* supply, enable, reference behind 20 kohm, nominal code 58
vdd    vdd    0      {vdd}
ven    en     0      {vdd}
vref   vr0    0      {vref}
rref   vr0    vref   20k
vt6    t6     0      0
vt5    t5     0      {vdd}
vt4    t4     0      {vdd}
vt3    t3     0      {vdd}
vt2    t2     0      0
vt1    t1     0      {vdd}
vt0    t0     0      0

* current generator with the ramp and the one-shot as loads
xgen   vdd    0      vref   en     t6 t5 t4 t3 t2 t1 t0  vcap   ibc    ibo    va     va  igen
xramp  vcap   0      0      ramp
xone   vdd    0      out    ibo    vref   en     rst    fout  oneshot
cfout  fout   0      50f

* The comparator's INP is held at its trip point by a source on VREF, and
* its RST low, so .noise sees it in its linear region.
vsw    inp    vref   dc 0 ac 1
xcomp  vdd    0      inp    vref   ibc    0      en     out    comp

* wire estimates
cwcap  vcap   0      60f
cwref  vref   0      40f
cwcmp  out    0      5f

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4

* trip point
let half = vdd_c/2
dc vsw -30m 30m 50u
meas dc vtrip when v(out)=$&half rise=1 > /dev/null
alter vsw dc=$&vtrip

* V_A noise with the loop closed, 1 Hz to 10 MHz, the reference included
* A noise analysis converges only right after the small-signal run, so
* each is preceded by one.
op
ac dec 1 1k 10k
noise v(va) vsw dec 20 1 10meg
setplot noise2
let va_noise_uv = onoise_total*1e6
set va_noise = "$&va_noise_uv"

* The four-stage comparator cannot be held at its trip point, so its noise
* is read at the first stage's differential output at the trip point and
* referred to INP by that stage's gain. The later stages' noise, divided by
* that gain (about 4.6), is not included.
op
ac dec 1 1k 10k
let gain1 = vm(xcomp.out1, xcomp.ref1)[0]
set gain1 = "$&gain1"
noise v(xcomp.out1, xcomp.ref1) vsw dec 20 1 100meg
setplot noise4
let comp_noise_uv = onoise_total/$gain1*1e6
set comp_noise = "$&comp_noise_uv"

* Period jitter: the comparator's noise at the crossing over the ramp's
* slope, and V_A's noise as a share of the ramp time. Both are estimates
* from small-signal noise; a transient carries no device noise.
let slope_v_s = 0.4/4.8e-6
let period_s = 5e-6
let comp_noise_uv = $comp_noise
let va_noise_uv = $va_noise
let first_stage_gain = $gain1
let jitter_comp_ns = comp_noise_uv*1e-6/slope_v_s*1e9
let jitter_va_ns = va_noise_uv*1e-6/0.4*period_s*1e9
let jitter_ns = sqrt(jitter_comp_ns^2 + jitter_va_ns^2)
let count_sigma = jitter_ns*1e-9*sqrt(4000)/period_s
print first_stage_gain comp_noise_uv va_noise_uv jitter_comp_ns jitter_va_ns jitter_ns count_sigma
.endc
.end
