converter counted by tcount in Icarus, short window
*------------------------------------------------------------------------------
* cosim.sp  tcount in d_cosim counting the transistor converter
*------------------------------------------------------------------------------
.include $ROOT/blocks/tsens.spice
.csparam vdd_c={vdd}

*------------------------------------------------------------------------------
* stimulus
*------------------------------------------------------------------------------
* supply, reference behind 20 kohm, nominal code 58
vdd    vdd    0      pwl(0 0 1u {vdd})
vref   vr0    0      {vref}
rref   vr0    vref   20k
vt6    t6     0      0
vt5    t5     0      {vdd}
vt4    t4     0      {vdd}
vt3    t3     0      {vdd}
vt2    t2     0      0
vt1    t1     0      {vdd}
vt0    t0     0      0

* tag clock, 1.92 MHz with 2 ns edges, behind 1 kohm into 50 fF
vclk   ck0    0      pulse(0 {vdd} 0.2u 2n 2n 258.4n 520.833n)
rclk   ck0    ckp    1k
cclk   ckp    0      50f

* RST_N pulsed low from 0.3 to 2 us; START from 3 us and held, so SEN stays
* high past the window and the converter is not switched off mid-run
vrst   rst0   0      pwl(0 {vdd} 0.3u {vdd} 0.302u 0 2u 0 2.002u {vdd})
vstart st0    0      pwl(0 0 3u 0 3.002u {vdd})

*------------------------------------------------------------------------------
* counter
*------------------------------------------------------------------------------
* build/tcount_cosim.vvp is rtl/tcount.sv compiled by make cosim with
* SETTLE = 256 and a window of 192 cycles (100 us) in place of 38,400.
.model tally  d_cosim    simulation="ivlng" sim_args=["$ROOT/build/tcount_cosim.vvp"]
* One threshold: a bridge with a band between its levels hands Icarus an X on
* every edge, and 0-X-1 is two rising edges.
.model toDig  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model toAna  dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

ain    [ckp rst0 st0 fout] [clk rst_n start fdig] toDig
acount [clk rst_n start fdig]
+      [sen c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ovf done] tally
aout   [sen c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ovf done]
+      [sena b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 ovfa donea] toAna

* SEN enables the converter through 1 kohm, as the tag's logic does
ren    sena   en     1k
xdut   vdd    0      vref   en  t6 t5 t4 t3 t2 t1 t0  fout  tsens
cout   fout   0      50f

.control
set num_threads=1
save v(fout) v(donea) v(sena) v(b13) v(b12) v(b11) v(b10) v(b9) v(b8) v(b7)
+ v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(ovfa)
tran 5n 240u 0 100n

* The window is the 192 cycles before DONE, less the synchroniser's two
* cycles. f is taken from the FOUT periods inside it.
let half = vdd_c/2
let period = 520.833e-9
meas tran tdone when v(donea)=$&half rise=1 > /dev/null
let wstart = tdone - 194*period
let wstop = tdone - 2*period
meas tran tfirst when v(fout)=$&half rise=1 td=$&wstart > /dev/null
meas tran tlast when v(fout)=$&half rise=19 td=$&wstart > /dev/null
let f_khz = 18/(tlast-tfirst)/1000
let expected = f_khz*1000*192*period

* COUNT read after DONE
let tread = tdone + 50n
let count = 0
let weight = 1
foreach bit b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13
  meas tran level find v($bit) at=$&tread > /dev/null
  if level > half
    let count = count + weight
  end
  let weight = 2*weight
end
meas tran overflow find v(ovfa) at=$&tread > /dev/null
let count_error = count - expected
let window_us = 192*period*1e6
print f_khz window_us count expected count_error
.endc
.end
