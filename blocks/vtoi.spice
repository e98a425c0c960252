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

* rsil, 28,600 squares, drawn as 80 serial segments of the kit's cell
xr    VA   VSS  VSS  rsil w=0.5u l=14300u                 ; 200 kohm, I_ref = 2.0 uA

* pass device, well on its source
xp    VA   VG   vps  vps  sg13_lv_pmos w=40u l=1u ng=8    ; weak inversion, V_SG 0.42 V at slow_cold
* In weak inversion the pass stage's gain is V_A/(n kT/q), about 12,
* whatever its current. 25 kohm of source degeneration cuts it to 5 for
* 50 mV of headroom.
xrp   VX   vps  VSS  rhigh w=1u l=7.89u b=1               ; 25 kohm, 2 legs

* OTA bias, PTAT over rhigh
* The bias unit is n kT/q ln 8 across xrb, so the pair's degeneration drop
* (rhigh as well) scales with kT/q like the loads' 1/gm. The load offset
* then reaches the input with a gain of about 2.5 at every temperature.
* The OTA runs on this branch, not on a copy of I_ref, which would close a
* second, positive loop through VX.
xq1   nbn  nbn  VSS  VSS  sg13_lv_nmos w=2u l=10u         ; weak inversion, 62 nA at typical
xq2   vbp  nbn  nrb  VSS  sg13_lv_nmos w=16u l=10u ng=8   ; 8 units of xq1
xrb   nrb  nbe  VSS  rhigh w=0.5u l=45.28u b=7             ; 1.2 Mohm, 73 mV at 27 C, 8 legs
xbx   nbe  EN   VSS  VSS  sg13_lv_nmos w=1u l=0.13u       ; stacks the leakage when disabled
xbd   vbp  vbp  VDD  VDD  sg13_lv_pmos w=1u l=8u          ; PMOS unit
xbm   nbn  vbp  VDD  VDD  sg13_lv_pmos w=1u l=8u
xbe   vbp  EN   VDD  VDD  sg13_lv_pmos w=0.3u l=0.5u

* bias start-up
* nsu is precharged high while EN is low, so xsk pulls vbp down as soon as
* EN rises. Once the bias runs, xsd holds nsu low against the weak pull-up,
* which only starts the bias when the supply ramps with EN high.
xsv   nsv  VSS  VDD  VDD  sg13_lv_pmos w=0.15u l=100u     ; 28 nA pull-up, no current while EN is low
xsu   nsu  VSS  nsv  VDD  sg13_lv_pmos w=0.15u l=100u
xsp   nsu  EN   VDD  VDD  sg13_lv_pmos w=0.3u l=0.5u
xsd   nsu  nbn  nsx  VSS  sg13_lv_nmos w=4u l=2u          ; 10x xq1, outruns the pull-up at every corner
xsy   nsx  EN   VSS  VSS  sg13_lv_nmos w=2u l=0.13u       ; stacks xsd, which leaked 68 nA at fast_hot when disabled
xsk   vbp  nsu  nsk  VSS  sg13_lv_nmos w=0.15u l=10u      ; long, so it leaks under 1 nA at fast_hot
xsx   nsk  EN   VSS  VSS  sg13_lv_nmos w=0.15u l=10u      ; long, blocks vbp's pull-up when disabled

* OTA first stage
* The pair is degenerated so that 490 nA of tail current slews the Miller
* cap at 60 mV/us while the pair's 1.9 uS sets the unity gain.
xt    tail vbp  VDD  VDD  sg13_lv_pmos w=8u l=8u ng=8     ; 8 units, 490 nA at typical
xrs1  tail s1   VSS  rhigh w=2u l=50.93u b=9               ; 375 kohm, 92 mV drop, 10 legs
xrs2  tail s2   VSS  rhigh w=2u l=50.93u b=9               ; 2 um wide for 0.15 % sigma
xi1   n1d  VREF s1   tail sg13_lv_pmos w=32u l=4u ng=8    ; weak inversion, 128 um2 for 0.19 mV sigma
xi2   n1   VS   s2   tail sg13_lv_pmos w=32u l=4u ng=8
xl1   n1d  n1d  VSS  VSS  sg13_lv_nmos w=12u l=40u ng=6   ; 480 um2, 0.18 mV sigma
xl2   n1   n1d  VSS  VSS  sg13_lv_nmos w=12u l=40u ng=6
xfn   n1   ENB  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u     ; holds the second stage off

* OTA second stage
xo2   VG   n1   nsrc VSS  sg13_lv_nmos w=24u l=40u ng=12  ; 2x the load at 2x its current, exact density
xes   nsrc EN   VSS  VSS  sg13_lv_nmos w=2u l=0.13u       ; stacks the leakage when disabled
xo7   VG   vbp  VDD  VDD  sg13_lv_pmos w=8u l=8u ng=8     ; 8 units, as the tail

* compensation, zero nulled
xcc   VG   ncz  cap_cmim w=72u l=72u                       ; 7.8 pF
xrz   ncz  n1   VSS  rhigh w=0.5u l=36.66u b=1             ; 240 kohm, above 1/gm of the second stage

* power-down
xpg   VG   EN   VDD  VDD  sg13_lv_pmos w=0.5u l=0.5u
.ends vtoi
