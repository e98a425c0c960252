*------------------------------------------------------------------------------
* igen.spice  current generator core: V-to-I loop and trim mirror
*------------------------------------------------------------------------------
.subckt igen VDD VSS VREF EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IOUT IBC IBO VA VS

* The OTA's sense input is a pin of its own, VS, joined to VA a level above.
* The loop bench breaks the loop at VS, which the extracted netlist keeps.
xvtoi    VDD VSS VREF EN ENB VG VA VS VX  vtoi
xmirror  VDD VSS VX EN ENB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+        IOUT IDUMP IBC IBO  mirror
.ends igen
