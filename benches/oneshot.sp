oneshot testbench
*------------------------------------------------------------------------------
* oneshot.sp  one-shot pulse, reset and reference detector
*------------------------------------------------------------------------------
.csparam vdd={vdd}
.options method=gear reltol=1e-4

*------------------------------------------------------------------------------
* stimulus
*------------------------------------------------------------------------------
* supplies
vdd    vdd    0      {vdd}
vdut   vdd    vddo   0

* reference, 20 kohm and 2 pF as in the macro
* VREF ramps to 0 V and back with IN low, then steps to 0.2 V.
vref   vrs    0      pwl(0 {vref} 25u {vref} 45u 0 48u 0 68u {vref} 70u {vref} 71u 0.2)
rref   vrs    vref   20k
xcref  vref   0      cap_cmim w=36.5u l=36.5u                 ; 2 pF

* bias current: vref across rsil, mirrored by PMOS, zero while EN is low
vva    va     0      pwl(0 {vref} 21u {vref} 21.01u 0 24u 0 24.01u {vref} 25u {vref}
+                        45u 0 48u 0 68u {vref} 70u {vref} 71u 0.2)
xres   va     vr     0      rsil w=0.5u l=14.85m               ; 200 kohm at typical, 27 C
vres   vr     0      0
fib    pib    0      vres   0.1
fcap   pcap   0      vres   0.42
vcas   pc     0      {vdd-0.75}                           ; cascode bias
xp1    pib    pib    vdd    vdd   sg13_lv_pmos w=2u l=2u       ; 200 nA diode
xp2    mib    pib    vdd    vdd   sg13_lv_pmos w=2u l=2u       ; IB source, as xp1
xp3    ibo    pc     mib    vdd   sg13_lv_pmos w=2u l=0.5u     ; cascode
xpoff  pib    en     vdd    vdd   sg13_lv_pmos w=0.3u l=0.5u   ; turns the mirror off while EN is low
vib    ibo    ib     0
xp4    pcap   pcap   vdd    vdd   sg13_lv_pmos w=4u l=2u ng=2  ; 0.84 uA diode
xp5    mcap   pcap   vdd    vdd   sg13_lv_pmos w=4u l=2u ng=2  ; ramp source, as xp4
xp6    vcap   pc     mcap   vdd   sg13_lv_pmos w=4u l=0.5u ng=2 ; cascode

* comparator output, through a kit-sized inverter
* The third pulse holds IN high for 500 ns, longer than the one-shot pulse.
vin    inb    0      pwl(0 {vdd}
+                        1u {vdd} 1.002u 0 1.043u 0 1.045u {vdd}
+                        6u {vdd} 6.002u 0 6.043u 0 6.045u {vdd}
+                        11u {vdd} 11.002u 0 11.5u 0 11.502u {vdd}
+                        16u {vdd} 16.002u 0 16.043u 0 16.045u {vdd}
+                        22u {vdd} 22.002u 0 22.043u 0 22.045u {vdd}
+                        46u {vdd} 46.002u 0 46.043u 0 46.045u {vdd}
+                        73u {vdd} 73.002u 0 73.043u 0 73.045u {vdd})
xpin   in     inb    vdd    vdd   sg13_lv_pmos w=1u   l=0.13u  ; 2 ns edges
xnin   in     inb    0      0     sg13_lv_nmos w=0.5u l=0.13u

* enable
ven    ens    0      pwl(0 {vdd} 21u {vdd} 21.002u 0 24u 0 24.002u {vdd})
ren    ens    en     1k

* one-shot and its loads
xos    vddo   0      in     ib    vref  en    rst   fout  oneshot
xramp  vcap   rst    0      ramp
xcrst  rst    0      cap_cmim w=4.47u l=4.47u                 ; 30 fF
xcout  fout   0      cap_cmim w=5.77u l=5.77u                 ; 50 fF

*------------------------------------------------------------------------------
* measurements
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(in) v(ib) v(vref) v(rst) v(fout) v(vcap) i(vdut) i(vib)
tran 1n 76u
let half = vdd/2
let above = v(ib) - v(vref)
let supply = i(vdut) + i(vib)

* second period, IN falls 40 ns after RST rises
meas tran pulse_s trig v(fout) val=$&half rise=1 td=5.5u targ v(fout) val=$&half fall=1 td=5.5u
meas tran rst_s trig v(rst) val=$&half rise=1 td=5.5u targ v(rst) val=$&half fall=1 td=5.5u
meas tran rise_s trig v(in) val=$&half rise=1 td=5.5u targ v(rst) val=$&half rise=1 td=5.5u
meas tran fall_s trig above val=0 rise=1 td=5.5u targ v(rst) val=$&half fall=1 td=5.5u
meas tran vcap_end_v find v(vcap) when v(rst)=$&half fall=1 td=5.5u
meas tran ib_max_v max v(ib) from=5.5u to=12u
meas tran vref_kick_v pp v(vref) from=5.9u to=6.5u
meas tran idd_a avg supply from=5.5u to=10.5u

* IN held high for 500 ns
meas tran stuck_s trig v(rst) val=$&half rise=1 td=10.9u targ v(rst) val=$&half fall=1 td=10.9u
meas tran stuck_vs integ v(fout) from=10.9u to=12u

* EN low
meas tran idd_off_a avg supply from=22.5u to=24u
meas tran fout_off_v max v(fout) from=21u to=24u
meas tran rst_off_v min v(rst) from=21.1u to=24u

* reference detector
meas tran ref_off_v find v(vref) when v(rst)=$&half rise=1 td=25u
meas tran ref_on_v find v(vref) when v(rst)=$&half fall=1 td=48u
meas tran fout_0v0_v max v(fout) from=45u to=48u
meas tran rst_0v0_v min v(rst) from=45u to=48u
meas tran fout_0v2_v max v(fout) from=72.5u to=74u
meas tran rst_0v2_v find v(rst) at=72.5u

let pulse_ns = pulse_s*1e9
let rst_ns = rst_s*1e9
let delay_rise_ns = rise_s*1e9
let delay_fall_ns = fall_s*1e9
let vcap_end_mv = vcap_end_v*1e3
let vref_kick_mv = vref_kick_v*1e3
let idd_ua = idd_a*1e6
let rst_stuck_ns = stuck_s*1e9
let pulses_stuck = stuck_vs/(vdd*pulse_s)
let idd_off_na = idd_off_a*1e9
let ref_off_mv = ref_off_v*1e3
let ref_on_mv = ref_on_v*1e3
print pulse_ns rst_ns delay_rise_ns delay_fall_ns vcap_end_mv vref_kick_mv idd_ua
print rst_stuck_ns pulses_stuck idd_off_na ref_off_mv ref_on_mv
.endc

.end
