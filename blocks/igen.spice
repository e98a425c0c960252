*------------------------------------------------------------------------------
* igen.spice  current generator core: V-to-I loop and trim mirror
*------------------------------------------------------------------------------
.subckt igen VDD VSS VREF EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IOUT IBC IBO
xvtoi    VDD VSS VREF EN ENB VG VA VA VX  vtoi       ; OTA senses V_A at the resistor
xmirror  VDD VSS VX EN ENB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+        IOUT IDUMP IBC IBO  mirror

* wire estimates, until the core is drawn
cwx      VX    VSS  100f    ; gate line across the unit array
cwa      VA    VSS  50f     ; rsil serpentine to the pass device and OTA
cwg      VG    VSS  10f
.ends igen
