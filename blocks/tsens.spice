*------------------------------------------------------------------------------
* tsens.spice  temperature-to-frequency converter macro
*------------------------------------------------------------------------------
.subckt tsens VDD VSS VREF EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FOUT

* current generator, drawn core, its sense input VS on V_A
xigen  VDD VSS VREF EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCAP IBC IBO VA VA  igen

* timing capacitor and reset
xramp  VCAP RST VSS  ramp

* comparator and one-shot
xcomp  VDD VSS VCAP VREF IBC RST EN CMP  comp
xone   VDD VSS CMP IBO VREF EN RST FOUT  oneshot

* wire estimates
cwcap  VCAP  VSS  60f     ; legs to capacitor to comparator gate, about 300 um
cwref  VREF  VSS  40f     ; pin to OTA and comparator
cwrst  RST   VSS  15f
cwcmp  CMP   VSS  5f
cwibc  IBC   VSS  10f
cwibo  IBO   VSS  10f
.ends tsens
