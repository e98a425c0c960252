*------------------------------------------------------------------------------
* mirror.spice  cascoded trim mirror and bias legs
*------------------------------------------------------------------------------
.subckt mirror VDD VSS VX EN ENB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IOUT IDUMP IBC IBO

* Every copy of the reference current is built from one unit cell, 0.4u/30u
* at 3.5 nA (gm/Id 19, sigma 1.2 %), and its cascode 0.4u/2u, so master,
* base and legs keep one current density and one V_SD over temperature.
* A group is one device with its units as fingers (ng), never m: the kit
* draws its width error once per instance and scales only the threshold
* error with area, so m would give every group the 1 % width error of one
* unit.

* master, diode through its cascode
xmm   nm    VX    VDD  VDD  sg13_lv_pmos w=230.4u l=30u ng=576  ; 2.0 uA of V_A/R
xmc   VX    VC    nm   VDD  sg13_lv_pmos w=230.4u l=2u  ng=576

* base leg, always on
xbu   nb    VX    VDD  VDD  sg13_lv_pmos w=66.8u  l=30u ng=167  ; 3.3 % spare at both trim ends
xbc   IOUT  VC    nb   VDD  sg13_lv_pmos w=66.8u  l=2u  ng=167

* binary legs
* Each leg is steered below its cascodes: a PMOS switch takes the unit's
* drain to the output cascode, whose drain is always on IOUT, or to a dump
* cascode on IDUMP. Every leg's cascode then loads IOUT whatever the code,
* so the ramp's capacitance does not change with the trim, and the unit's
* drain stays one cascode V_SG above VC either way.
xu6   n6    VX    VDD  VDD  sg13_lv_pmos w=25.6u l=30u ng=64
xs6   s6    tb6   n6   VDD  sg13_lv_pmos w=0.15u l=0.13u  ; narrowest: least leakage into the floating cascode source at fast_hot
xd6   e6    TRIM6 n6   VDD  sg13_lv_pmos w=0.15u l=0.13u
xc6   IOUT  VC    s6   VDD  sg13_lv_pmos w=25.6u l=2u  ng=64  ; output cascode, on IOUT at every code
xe6   IDUMP VC    e6   VDD  sg13_lv_pmos w=25.6u l=2u  ng=64  ; dump cascode, the same unit
xu5   n5    VX    VDD  VDD  sg13_lv_pmos w=12.8u l=30u ng=32
xs5   s5    tb5   n5   VDD  sg13_lv_pmos w=0.15u l=0.13u
xd5   e5    TRIM5 n5   VDD  sg13_lv_pmos w=0.15u l=0.13u
xc5   IOUT  VC    s5   VDD  sg13_lv_pmos w=12.8u l=2u  ng=32
xe5   IDUMP VC    e5   VDD  sg13_lv_pmos w=12.8u l=2u  ng=32
xu4   n4    VX    VDD  VDD  sg13_lv_pmos w=6.4u l=30u ng=16
xs4   s4    tb4   n4   VDD  sg13_lv_pmos w=0.15u l=0.13u
xd4   e4    TRIM4 n4   VDD  sg13_lv_pmos w=0.15u l=0.13u
xc4   IOUT  VC    s4   VDD  sg13_lv_pmos w=6.4u l=2u  ng=16
xe4   IDUMP VC    e4   VDD  sg13_lv_pmos w=6.4u l=2u  ng=16
xu3   n3    VX    VDD  VDD  sg13_lv_pmos w=3.2u l=30u ng=8
xs3   s3    tb3   n3   VDD  sg13_lv_pmos w=0.15u l=0.13u
xd3   e3    TRIM3 n3   VDD  sg13_lv_pmos w=0.15u l=0.13u
xc3   IOUT  VC    s3   VDD  sg13_lv_pmos w=3.2u l=2u  ng=8
xe3   IDUMP VC    e3   VDD  sg13_lv_pmos w=3.2u l=2u  ng=8
xu2   n2    VX    VDD  VDD  sg13_lv_pmos w=1.6u l=30u ng=4
xs2   s2    tb2   n2   VDD  sg13_lv_pmos w=0.15u l=0.13u
xd2   e2    TRIM2 n2   VDD  sg13_lv_pmos w=0.15u l=0.13u
xc2   IOUT  VC    s2   VDD  sg13_lv_pmos w=1.6u l=2u  ng=4
xe2   IDUMP VC    e2   VDD  sg13_lv_pmos w=1.6u l=2u  ng=4
xu1   n1    VX    VDD  VDD  sg13_lv_pmos w=0.8u l=30u ng=2
xs1   s1    tb1   n1   VDD  sg13_lv_pmos w=0.15u l=0.13u
xd1   e1    TRIM1 n1   VDD  sg13_lv_pmos w=0.15u l=0.13u
xc1   IOUT  VC    s1   VDD  sg13_lv_pmos w=0.8u l=2u  ng=2
xe1   IDUMP VC    e1   VDD  sg13_lv_pmos w=0.8u l=2u  ng=2
xu0   n0    VX    VDD  VDD  sg13_lv_pmos w=0.4u l=30u ng=1
xs0   s0    tb0   n0   VDD  sg13_lv_pmos w=0.15u l=0.13u
xd0   e0    TRIM0 n0   VDD  sg13_lv_pmos w=0.15u l=0.13u
xc0   IOUT  VC    s0   VDD  sg13_lv_pmos w=0.4u l=2u  ng=1
xe0   IDUMP VC    e0   VDD  sg13_lv_pmos w=0.4u l=2u  ng=1

* trim inverters
xip6  tb6  TRIM6  VDD  VDD  sg13_lv_pmos w=0.3u l=1u      ; long PMOS, 0.1 nA off at fast_hot
xin6  tb6  TRIM6  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xip5  tb5  TRIM5  VDD  VDD  sg13_lv_pmos w=0.3u l=1u
xin5  tb5  TRIM5  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xip4  tb4  TRIM4  VDD  VDD  sg13_lv_pmos w=0.3u l=1u
xin4  tb4  TRIM4  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xip3  tb3  TRIM3  VDD  VDD  sg13_lv_pmos w=0.3u l=1u
xin3  tb3  TRIM3  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xip2  tb2  TRIM2  VDD  VDD  sg13_lv_pmos w=0.3u l=1u
xin2  tb2  TRIM2  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xip1  tb1  TRIM1  VDD  VDD  sg13_lv_pmos w=0.3u l=1u
xin1  tb1  TRIM1  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xip0  tb0  TRIM0  VDD  VDD  sg13_lv_pmos w=0.3u l=1u
xin0  tb0  TRIM0  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* dump load
xdl   IDUMP IDUMP VSS  VSS  sg13_lv_nmos w=2u l=1u        ; 0.2 V at 0.2 uA, far below the dump cascodes' sources

* cascode bias
* The feed leg has no cascode, so VC comes up from the master's gate alone
* and the cascodes cannot hold the loop at zero current.
xbf   nbias VX    VDD  VDD  sg13_lv_pmos w=6.4u   l=30u ng=16  ; 56 nA
xbn   nbias nbias VSS  VSS  sg13_lv_nmos w=1u   l=4u
xbs   VC    nbias VSS  VSS  sg13_lv_nmos w=1u   l=4u
xbd   VC    VC    VDD  VDD  sg13_lv_pmos w=0.4u l=4u          ; unit V_SD 110 to 175 mV, master cascode 98 mV or more

* comparator and one-shot bias legs
xcu   ncb   VX    VDD  VDD  sg13_lv_pmos w=17.2u  l=30u ng=43   ; 150 nA
xcc   IBC   VC    ncb  VDD  sg13_lv_pmos w=17.2u  l=2u  ng=43
xou   nob   VX    VDD  VDD  sg13_lv_pmos w=22.8u  l=30u ng=57   ; 200 nA, ratiometric pulse
xoc   IBO   VC    nob  VDD  sg13_lv_pmos w=22.8u  l=2u  ng=57

* power-down
xpx   VX    EN    VDD  VDD  sg13_lv_pmos w=0.5u l=0.5u
xpc   VC    EN    VDD  VDD  sg13_lv_pmos w=0.5u l=0.5u
xpn   nbias ENB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
.ends mirror
