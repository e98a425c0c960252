*------------------------------------------------------------------------------
* comp.spice  PMOS-input continuous-time comparator
*------------------------------------------------------------------------------
.subckt comp VDD VSS INP INN IB RST EN OUT

* bias from IB
* IB sits two diodes up so that its copy can be cascoded. An uncascoded copy
* at VDS 0.84 V read 28 % high at typical, even at L = 4 um.
xmbc   IB      IB      nbias   VSS     sg13_lv_nmos w=6u    l=1u   ng=6  ; IB pin 0.62 V at slow_cold, under VDD-0.35
xmb    nbias   nbias   VSS     VSS     sg13_lv_nmos w=3u    l=4u   ng=6  ; 25 nA per unit
xmle   pbias   EN      leg2    VSS     sg13_lv_nmos w=0.6u  l=0.13u             ; opens the leg when disabled
xmlc   leg2    IB      leg1    VSS     sg13_lv_nmos w=4u    l=1u                ; cascode, copy at the reference VDS
xml    leg1    nbias   VSS     VSS     sg13_lv_nmos w=2u    l=4u   ng=4         ; four units, 100 nA: one unit mismatched every PMOS copy
xmpb   pbias   pbias   VDD     VDD     sg13_lv_pmos w=4u    l=4u   ng=4         ; four PMOS units, 100 nA
xmpe   pbias   EN      VDD     VDD     sg13_lv_pmos w=0.3u  l=0.5u       ; parks pbias at VDD when disabled

* gate drive of the stage-1 gain devices
xmgp1  vgain1  pbias   VDD     VDD     sg13_lv_pmos w=4u    l=8u   ng=2         ; 50 nA, 32 um2: its mismatch moved the delay 3 ns/mV over temperature
xmgr1  vgain1  vgain1  rep1    VSS     sg13_lv_nmos w=4u    l=2u                ; 4 um2, replica of the gain devices' drive
xmgd1  rep1    rep1    VSS     VSS     sg13_lv_nmos w=0.5u  l=80u               ; stage-1 load density, vgain1 rides on cm1

* gate drive of the stage-2 gain device
xmgp2  vgain2  pbias   VDD     VDD     sg13_lv_pmos w=1u    l=4u         ; 25 nA
xmgr2  vgain2  vgain2  rep2    VSS     sg13_lv_nmos w=2u    l=1u
xmgd2  rep2    rep2    VSS     VSS     sg13_lv_nmos w=1u     l=4u             ; mirror2 current density

* reset inverter
xmsp   rstb    RST     VDD     VDD     sg13_lv_pmos w=0.3u  l=0.5u
xmsn   rstb    RST     rststack VSS    sg13_lv_nmos w=0.3u  l=0.13u
xmsn2  rststack RST    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u

* stage 1: input pair, wells on the common source
* The loads take their gates from cm1, which the gain devices tie to both
* outputs. cm1 is quiet for a differential signal, so the large load gates
* add no delay.
xmt1   tail1   pbias   VDD     VDD     sg13_lv_pmos w=16u   l=4u   ng=16 ; 400 nA, stage-1 gm sets the delay
xmi1p  ref1    INP     tail1   tail1   sg13_lv_pmos w=4u     l=6u          ; 24 um2 for matching
xmi1n  out1    INN     tail1   tail1   sg13_lv_pmos w=4u     l=6u 
xml1p  ref1    cm1     VSS     VSS     sg13_lv_nmos w=1u    l=40u        ; long for low gm/ID, 40 um2, 0.6 mV sigma
xml1n  out1    cm1     VSS     VSS     sg13_lv_nmos w=1u    l=40u
xmg1p  ref1    vgain1  cm1     VSS     sg13_lv_nmos w=2u    l=2u                ; sets the stage gain, no current at balance; 4 um2
xmg1n  out1    vgain1  cm1     VSS     sg13_lv_nmos w=2u    l=2u                ; matched to xmg1p
xmc1p  ref1    ref1    cm1     VSS     sg13_lv_nmos w=0.5u  l=0.5u       ; bounds the high side, off at balance
xmc1n  out1    out1    cm1     VSS     sg13_lv_nmos w=0.5u  l=0.5u

* stage 2: pair on out1 against ref1
* Its offset reaches the input divided by stage 1's gain, which moves with
* temperature (0.33 of it at -40 C, 0.25 at 100 C at slow_cold), so its
* devices are sized for matching rather than for the smallest gate.
xmt2   tail2   pbias   VDD     VDD     sg13_lv_pmos w=8u    l=4u   ng=8         ; 200 nA, so the larger stage-2 gates slew in time
xmi2p  mirror2 out1    tail2   tail2   sg13_lv_pmos w=2u     l=1u               ; 2 um2: stage 2 reaches the input through a stage-1 gain of 3 to 6
xmi2n  out2    ref1    tail2   tail2   sg13_lv_pmos w=2u     l=1u               ; matched to xmi2p
xmm2   mirror2 mirror2 VSS     VSS     sg13_lv_nmos w=4u     l=4u               ; 16 um2: stage 2's offset drifted with stage 1's gain
xmo2   out2    mirror2 VSS     VSS     sg13_lv_nmos w=4u     l=4u               ; matched to xmm2
xmg2   out2    vgain2  mirror2 VSS     sg13_lv_nmos w=0.2u  l=1u         ; limits the out2 swing

* stage 3: trips at out2 = mirror2
* No cascode: its gate drive fell to 0.11 V at fast_hot, 100 C, which starved
* the stage and added 22 ns of delay at the hot end only. Without it the
* trip moves with the drain voltage, by -1.8 mV at the input from 27 to
* 100 C at fast_hot, which partly offsets the delay's growth.
xmn3   out3    out2    foot3   VSS     sg13_lv_nmos w=2u     l=2u               ; 100 nA at the mirror2 density (W/L of xmm2)
xmf3   foot3   EN      VSS     VSS     sg13_lv_nmos w=1u    l=0.13u      ; opens the stage when disabled
xml3   out3    pbias   VDD     VDD     sg13_lv_pmos w=4u    l=4u   ng=4         ; 100 nA
xmpe3  out3    EN      VDD     VDD     sg13_lv_pmos w=0.3u  l=0.5u       ; out3 high when disabled
xmpr3  out3    rstb    VDD     VDD     sg13_lv_pmos w=0.3u  l=0.5u       ; out3 high during reset

* stage 4: output
* out3 falls slowly at the trip, so it is squared up by three gates before
* OUT. RST acts on the first gate and out3 is held high when disabled, so
* OUT is low during the reset and while EN is low.
xmp4a  s4      RST     VDD     VDD     sg13_lv_pmos w=0.3u  l=0.5u       ; long, limits the crowbar current on a slow out3
xmp4b  o4      out3    s4      VDD     sg13_lv_pmos w=0.3u  l=0.5u
xmn4a  o4      out3    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.5u
xmn4b  o4      RST     VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u
xmp5   o5      o4      VDD     VDD     sg13_lv_pmos w=0.3u  l=0.13u
xmn5   o5      o4      VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u
xmp6   OUT     o5      VDD     VDD     sg13_lv_pmos w=0.5u  l=0.3u       ; drives the one-shot input, low leakage when disabled
xmn6   OUT     o5      VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u
.ends comp
