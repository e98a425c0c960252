*------------------------------------------------------------------------------
* comp.spice  PMOS-input continuous-time comparator
*------------------------------------------------------------------------------
.subckt comp VDD VSS INP INN IB RST EN OUT

* bias from IB
* IB sits two diodes up so that its copy can be cascoded. An uncascoded copy
* at VDS 0.84 V read 28 % high at typical, even at L = 4 um.
xmbc   IB      IB      nbias   VSS     sg13_lv_nmos w=1u    l=1u   m=6  ; IB pin 0.62 V at slow_cold, under VDD-0.35
xmb    nbias   nbias   VSS     VSS     sg13_lv_nmos w=0.5u  l=4u   m=6  ; 25 nA per unit
xmle   pbias   EN      leg2    VSS     sg13_lv_nmos w=0.3u  l=0.13u     ; opens the leg when disabled
xmlc   leg2    IB      leg1    VSS     sg13_lv_nmos w=1u    l=1u        ; cascode, copy at the reference VDS
xml    leg1    nbias   VSS     VSS     sg13_lv_nmos w=0.5u  l=4u        ; one unit, 25 nA
xmpb   pbias   pbias   VDD     VDD     sg13_lv_pmos w=1u    l=4u        ; PMOS unit, 25 nA
xmpe   pbias   EN      VDD     VDD     sg13_lv_pmos w=0.3u  l=0.5u      ; parks pbias at VDD when disabled

* reference for the gain devices and the stage-3 cascode
xmgp   vgain   pbias   VDD     VDD     sg13_lv_pmos w=1u    l=4u        ; 25 nA
xmgr   vgain   vgain   replica VSS     sg13_lv_nmos w=2u    l=1u        ; gate drive of the gain devices
xmgd   replica replica VSS     VSS     sg13_lv_nmos w=0.25u l=0.3u      ; mirror1 current density

* enable and reset inverters
xmep   enb     EN      VDD     VDD     sg13_lv_pmos w=0.3u  l=0.5u
xmen   enb     EN      enstack VSS     sg13_lv_nmos w=0.3u  l=0.13u     ; stacked against leakage when disabled
xmen2  enstack EN      VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u
xmsp   rstb    RST     VDD     VDD     sg13_lv_pmos w=0.3u  l=0.5u
xmsn   rstb    RST     rststack VSS    sg13_lv_nmos w=0.3u  l=0.13u
xmsn2  rststack RST    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u

* stage 1: input pair, wells on the common source
xmt1   tail1   pbias   VDD     VDD     sg13_lv_pmos w=1u    l=4u   m=8  ; 200 nA
xmi1p  mirror1 INP     tail1   tail1   sg13_lv_pmos w=2u    l=0.5u      ; weak inversion, VSG 0.41 V at slow_cold
xmi1n  out1    INN     tail1   tail1   sg13_lv_pmos w=2u    l=0.5u
xmm1   mirror1 mirror1 VSS     VSS     sg13_lv_nmos w=0.5u  l=0.3u m=2  ; short for Vth, mirror1 0.12 V at fast_hot
xmo1   out1    mirror1 VSS     VSS     sg13_lv_nmos w=0.5u  l=0.3u m=2
xmg1   out1    vgain   mirror1 VSS     sg13_lv_nmos w=0.4u  l=1u        ; stage gain 7, out1 kept within 0.12 V of mirror1

* stage 2: pair on out1 against mirror1
xmt2   tail2   pbias   VDD     VDD     sg13_lv_pmos w=1u    l=4u   m=4  ; 100 nA
xmi2p  mirror2 out1    tail2   tail2   sg13_lv_pmos w=0.5u  l=0.3u      ; small gate on out1
xmi2n  out2    mirror1 tail2   tail2   sg13_lv_pmos w=0.5u  l=0.3u
xmm2   mirror2 mirror2 VSS     VSS     sg13_lv_nmos w=0.5u  l=0.3u      ; mirror1 current density
xmo2   out2    mirror2 VSS     VSS     sg13_lv_nmos w=0.5u  l=0.3u
xmg2   out2    vgain   mirror2 VSS     sg13_lv_nmos w=0.2u  l=1u        ; stage gain 5

* stage 3: trips at out2 = mirror2
xmk3   out3    vgain   source3 VSS     sg13_lv_nmos w=2u    l=1u        ; cascode, trip offset -11 mV at fast_hot without it
xmn3   source3 out2    foot3   VSS     sg13_lv_nmos w=0.5u  l=0.3u      ; 50 nA at the mirror2 density
xmf3   foot3   EN      VSS     VSS     sg13_lv_nmos w=1u    l=0.13u     ; opens the stage when disabled
xml3   out3    pbias   VDD     VDD     sg13_lv_pmos w=1u    l=4u   m=2  ; 50 nA
xmpe3  out3    EN      VDD     VDD     sg13_lv_pmos w=0.3u  l=0.5u      ; out3 high when disabled
xmpr3  out3    rstb    VDD     VDD     sg13_lv_pmos w=0.3u  l=0.5u      ; out3 high during reset

* stage 4: output
xmp4   OUT     out3    VDD     VDD     sg13_lv_pmos w=0.3u  l=0.3u      ; small gate on out3, 0.44 nA off at fast_hot
xmn4   OUT     nbias   VSS     VSS     sg13_lv_nmos w=0.5u  l=4u        ; 25 nA keeper
xmr4   OUT     RST     VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u     ; OUT low during reset
xme4   OUT     enb     VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u     ; OUT low when disabled
.ends comp
