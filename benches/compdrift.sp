comparator alone: offset at DC and delay on the converter's slope
*------------------------------------------------------------------------------
* compdrift.sp  the comparator's offset and delay at -40, 27 and 100 C
*------------------------------------------------------------------------------
* The comparator alone, on a fixed 150 nA bias into IB (its design value at
* 27 C), RST low. The offset is the DC trip of INP against INN at V_REF; the
* delay runs from INP crossing V_REF on a ramp of 85 mV/us, the converter's
* slope at 27 C, to OUT at half the supply, so it holds the offset as well
* (1 mV is 11.8 ns). Over mismatch samples, the change of delay from -40 to
* 100 C is the comparator's share of a sample's slope error: 1 ns of it is
* 0.02 % of a 5 us period. No row: make mismatch runs it over samples.
.csparam vdd_c={vdd}
.csparam vref_c={vref}
vdd    vdd    0      {vdd}
ven    en     0      {vdd}
vrst   rst    0      0
vref   vref   0      {vref}
vin    inp    0      dc {vref} pwl(0 {vref-0.1} 1.176u {vref} 2u {vref+0.07})
iib    vdd    ib     150n
xcomp  vdd    0      inp    vref   ib    rst    en     out    comp
cout   out    0      5f

.control
set num_threads=1
let half = vdd_c/2
let lo = vref_c-0.02
let hi = vref_c+0.02
set half = "$&half"
set lo = "$&lo"
set hi = "$&hi"
set vr = "$&vref_c"

option temp=-40
dc vin $lo $hi 20u
meas dc vtrip when v(out)=$half rise=1
let offset_m40_mv = (vtrip-$vr)*1e3
set om40 = "$&offset_m40_mv"
tran 0.2n 2u
meas tran tx when v(inp)=$vr rise=1
meas tran to when v(out)=$half rise=1
let delay_m40_ns = (to-tx)*1e9
set dm40 = "$&delay_m40_ns"
destroy all

option temp=27
dc vin $lo $hi 20u
meas dc vtrip when v(out)=$half rise=1
let offset_p27_mv = (vtrip-$vr)*1e3
set op27 = "$&offset_p27_mv"
tran 0.2n 2u
meas tran tx when v(inp)=$vr rise=1
meas tran to when v(out)=$half rise=1
let delay_p27_ns = (to-tx)*1e9
set dp27 = "$&delay_p27_ns"
destroy all

option temp=100
dc vin $lo $hi 20u
meas dc vtrip when v(out)=$half rise=1
let offset_p100_mv = (vtrip-$vr)*1e3
set op100 = "$&offset_p100_mv"
tran 0.2n 2u
meas tran tx when v(inp)=$vr rise=1
meas tran to when v(out)=$half rise=1
let delay_p100_ns = (to-tx)*1e9
set dp100 = "$&delay_p100_ns"
destroy all

let offset_m40_mv = $om40
let offset_p27_mv = $op27
let offset_p100_mv = $op100
let delay_m40_ns = $dm40
let delay_p27_ns = $dp27
let delay_p100_ns = $dp100
let delay_change_ns = delay_p100_ns-delay_m40_ns
print offset_m40_mv offset_p27_mv offset_p100_mv
print delay_m40_ns delay_p27_ns delay_p100_ns delay_change_ns
.endc
.end
