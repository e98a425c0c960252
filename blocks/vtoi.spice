*------------------------------------------------------------------------------
* vtoi.spice  V-to-I loop: OTA, pass device and rsil
*------------------------------------------------------------------------------
.subckt vtoi VDD VSS VREF EN ENB VG VA VS VX

* enable inverter
xei   ENB  EN   VDD  VDD  sg13_lv_pmos w=0.3u l=1u        ; long PMOS, low off-current
xen   ENB  EN   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* reference decoupling
* The comparator and the OTA share V_REF behind 20 kohm. 2 pF holds the
* comparator's kick below a millivolt and settles in 40 ns.
xcr   VREF VSS  cap_cmim w=36u l=36u                      ; 1.95 pF

* rsil, 28,600 squares
xr    VA   VSS  VSS  rsil w=0.5u l=14300u                 ; 200 kohm, I_ref = 2.0 uA

* pass device, well on its source
xp    VA   VG   vps  vps  sg13_lv_pmos w=40u l=1u ng=8    ; weak inversion, V_SG 0.42 V at slow_cold
* In weak inversion the pass stage's gain is V_A/(n kT/q), about 12,
* whatever its current. 25 kohm of source degeneration cuts it to 5 for
* 50 mV of headroom.
xrp   VX   vps  VSS  rhigh w=1u l=17u                      ; 25 kohm

* OTA bias, start-up
* The OTA runs on its own branch, not on a copy of I_ref. A copy would close a
* second, positive loop through VX, and would leave the loop a zero-current
* state. With its own bias the OTA pulls VG down as soon as EN rises.
xbs   nbn  ENB  VDD  VDD  sg13_lv_pmos w=0.15u l=50u      ; about 0.1 uA with its gate at 0 V
xbn   nbn  nbn  VSS  VSS  sg13_lv_nmos w=1u l=4u
xbm   vbp  nbn  nbe  VSS  sg13_lv_nmos w=4u l=4u ng=4     ; 4 units, so vbp settles in 1 us
xbx   nbe  EN   VSS  VSS  sg13_lv_nmos w=1u l=0.13u       ; stacks the leakage when disabled
xbd   vbp  vbp  VDD  VDD  sg13_lv_pmos w=4u l=8u ng=4
xbe   vbp  EN   VDD  VDD  sg13_lv_pmos w=0.3u l=0.5u

* OTA first stage
* The pair is degenerated to 0.4 uS, so the Miller cap sets a 40 kHz unity
* gain with 0.1 uA of slew current. The pass stage adds a gain of 3 to 5.
xt    tail vbp  VDD  VDD  sg13_lv_pmos w=1u l=8u          ; copy of the bias, 0.1 uA
xrs1  tail s1   VSS  rhigh w=0.5u l=735u                   ; 2 Mohm, 0.1 V drop
xrs2  tail s2   VSS  rhigh w=0.5u l=735u
xi1   n1d  VREF s1   tail sg13_lv_pmos w=8u l=4u ng=2     ; weak inversion, 32 um2 for 0.55 mV sigma
xi2   n1   VS   s2   tail sg13_lv_pmos w=8u l=4u ng=2
* The degeneration turns a load current error into offset at 0.125 V per
* unit, so the loads take 80 um2 each for 1.2 % sigma.
xl1   n1d  n1d  VSS  VSS  sg13_lv_nmos w=2u l=40u         ; V_DS above 4 UT at fast_hot, or the mirror skews
xl2   n1   n1d  VSS  VSS  sg13_lv_nmos w=2u l=40u
xfn   n1   ENB  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u     ; holds the second stage off

* OTA second stage
xo2   VG   n1   nsrc VSS  sg13_lv_nmos w=12u l=40u ng=6   ; 6x the load, exact ratio for zero offset
xes   nsrc EN   VSS  VSS  sg13_lv_nmos w=2u l=0.13u       ; stacks the leakage when disabled
xo7   VG   vbp  VDD  VDD  sg13_lv_pmos w=3u l=8u ng=3     ; 3x the tail, exact ratio

* compensation, zero nulled
xcc   VG   ncz  cap_cmim w=32u l=32u                       ; 1.5 pF
xrz   ncz  n1   VSS  rhigh w=0.5u l=74u                    ; 200 kohm, near 1/gm of the second stage

* power-down
xpg   VG   EN   VDD  VDD  sg13_lv_pmos w=0.5u l=0.5u
.ends vtoi
