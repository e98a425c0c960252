*------------------------------------------------------------------------------
* ramp.spice  timing capacitor and reset switch
*------------------------------------------------------------------------------
.subckt ramp VCAP RST VSS

* timing capacitor, top plate on VCAP
xc1  VCAP VSS  cap_cmim w=40u l=37.42u             ; 2.25 pF each, four give 9.01 pF
xc2  VCAP VSS  cap_cmim w=40u l=37.42u
xc3  VCAP VSS  cap_cmim w=40u l=37.42u
xc4  VCAP VSS  cap_cmim w=40u l=37.42u

* reset switch
* Two short devices in series: the stack cuts the off-current at fast_hot to
* under 1 nA, and 0.13 um keeps the halo Vth up where long NMOS leak 20 nA/um.
xm1  VCAP RST mid  VSS  sg13_lv_nmos w=1.5u l=0.13u  ; 1.1 kohm stacked at slow_cold, tau 12 ns
xm2  mid  RST VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u
.ends ramp
