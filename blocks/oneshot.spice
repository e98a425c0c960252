*------------------------------------------------------------------------------
* oneshot.spice  reset one-shot and reference detector
*------------------------------------------------------------------------------
.subckt oneshot VDD VSS IN IB VREF EN RST FOUT

* enable and switched logic supply
* The logic runs from vddl, which the header cuts while EN is low. Then only
* the header, the enable inverter, the output gates and the long current
* sources, all off or stacked, stay across VDD.
xm1   enb    EN     VDD   VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; 0.5 um: low off-current at fast_hot
xm2   enb    EN     s1    VSS  sg13_lv_nmos w=0.15u l=0.13u  ; stacked pair, off while EN is low
xm3   s1     EN     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
xm4   vddl   enb    VDD   VDD  sg13_lv_pmos w=2u    l=1u     ; 0.6 nA off at fast_hot
xc2   vddl   VSS    cap_cmim w=6u l=6u                      ; 55 fF, keeps the dip on an edge under 0.2 V

* reference detector, refx high while VREF is below 3/13 of VDD
* The threshold is a ratio of like resistors, 3/13 of VDD (0.249, 0.277 and
* 0.305 V at 1.08, 1.2 and 1.32 V), so 0.2 V stops the converter and 0.36 V
* runs it with some 50 mV to spare at each end; a PMOS pair compares VREF to
* it, and no V_GS sets it. The pair's gain divides the second stage's V_GS.
xm5   dtop   enb    VDD   VDD  sg13_lv_pmos w=0.3u  l=1u     ; divider switch, under 10 mV at 185 nA, off while EN is low
xrd1  dtop   dv1    VSS   rhigh w=0.5u l=169u                ; thirteen like units of 0.5 Mohm, 6.5 Mohm for 185 nA
xrd2  dv1    dv2    VSS   rhigh w=0.5u l=169u
xrd3  dv2    dv3    VSS   rhigh w=0.5u l=169u
xrd4  dv3    dv4    VSS   rhigh w=0.5u l=169u
xrd5  dv4    dv5    VSS   rhigh w=0.5u l=169u
xrd6  dv5    dv6    VSS   rhigh w=0.5u l=169u
xrd7  dv6    dv7    VSS   rhigh w=0.5u l=169u
xrd8  dv7    dv8    VSS   rhigh w=0.5u l=169u
xrd9  dv8    dv9    VSS   rhigh w=0.5u l=169u
xrd10 dv9    dtap   VSS   rhigh w=0.5u l=169u
xrd11 dtap   dv11   VSS   rhigh w=0.5u l=169u                ; three of thirteen below the tap: 3/13 of VDD
xrd12 dv11   dv12   VSS   rhigh w=0.5u l=169u
xrd13 dv12   VSS    VSS   rhigh w=0.5u l=169u
xm6   dtail  enb    VDD   VDD  sg13_lv_pmos w=0.15u l=100u   ; tail 45 to 67 nA over corners, gated by EN
xm69  da     VREF   dtail dtail sg13_lv_pmos w=2u   l=4u     ; 8 um2 pair, wells on the common source
xm70  db     dtap   dtail dtail sg13_lv_pmos w=2u   l=4u     ; matched to xm69
xm71  da     da     VSS   VSS  sg13_lv_nmos w=1u    l=4u     ; mirror load, 4 um2
xm72  db     da     VSS   VSS  sg13_lv_nmos w=1u    l=4u     ; matched to xm71; db falls when VREF is low
xm73  refx   enb    VDD   VDD  sg13_lv_pmos w=0.15u l=100u   ; second-stage load, 45 to 67 nA, gated by EN
xm74  refx   db     VSS   VSS  sg13_lv_nmos w=0.5u  l=1u     ; second stage, off while db is low
xm7   refok  refx   vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up, low leakage
xm8   refok  refx   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down, minimum

* nok = !(EN & refok)
xm9   nok    EN     vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm10  nok    refok  vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm11  nok    EN     s2    VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down
xm12  s2     refok  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down

* arm latch, set while IN is low, cleared by q
xm13  arm    IN     vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm14  arm    armb   vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm15  arm    IN     s3    VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down
xm16  s3     armb   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down
xm17  armb   arm    vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm18  armb   qb     vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm19  armb   arm    s4    VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down
xm20  s4     qb     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down

* pulse latch, set by IN & arm, cleared by done or nok
xm21  s5     IN     vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm22  s5     arm    vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm23  qn     q      s5    VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm24  qn     IN     s6    VSS  sg13_lv_nmos w=0.3u  l=0.13u  ; stacked set path, 2x width
xm25  s6     arm    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  ; stacked set path, 2x width
xm26  qn     q      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down
xm27  s7     nok    vddl  VDD  sg13_lv_pmos w=0.6u  l=0.5u   ; three in series, 2x width
xm28  s8     done   s7    VDD  sg13_lv_pmos w=0.6u  l=0.5u   ; three in series, 2x width
xm29  q      qn     s8    VDD  sg13_lv_pmos w=0.6u  l=0.5u   ; three in series, 2x width
xm30  q      done   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down
xm31  q      nok    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down
xm32  q      qn     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down
xm33  qb     q      vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm34  qb     q      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  ; drives five gates

* timing capacitor on IB, released while q is high
* IB charges it directly: no mirror current and no mirror error.
xc1   IB     VSS    cap_cmim w=5.1u l=5.1u                    ; 40 fF: 151 ns pulse at typical, 27 C, with the pin parasitics; the pulse is not trimmed, and at 79 fF its corner spread narrowed the trim range
xm35  IB     qb     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  ; holds IB under 1 mV while idle

* crossing detector, biased only while q is high
xm36  ptail  enb    VDD   VDD  sg13_lv_pmos w=0.5u  l=5u     ; tail 1.2 to 2.8 uA, gate on enb to avoid a kick
xm37  tail   qb     ptail VDD  sg13_lv_pmos w=0.3u  l=0.18u  ; tail switch, small gate charge
xm38  dg     IB     tail  VDD  sg13_lv_pmos w=2u    l=1u     ; offset sigma 5 mV with xm40, xm41
xm39  det    VREF   tail  VDD  sg13_lv_pmos w=2u    l=1u     ; matched to xm38
xm40  dg     dg     VSS   VSS  sg13_lv_nmos w=1u    l=2u     ; area for matching, short enough for speed
xm41  det    dg     VSS   VSS  sg13_lv_nmos w=1u    l=2u     ; matched to xm40
xm42  det    qb     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; holds det low while idle
xm43  pload  enb    VDD   VDD  sg13_lv_pmos w=0.3u  l=10u    ; second stage load, about 1 uA
xm44  det2   qb     pload VDD  sg13_lv_pmos w=0.3u  l=0.18u  ; load switch
xm45  det2   det    s9    VSS  sg13_lv_nmos w=0.3u  l=0.5u   ; trips near the balance level of det
xm46  s9     q      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  ; cuts the 0.5 um leakage while idle
xm47  det2   q      vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; holds det2 high while idle
xm48  done   det2   vddl  VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm49  done   det2   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down

* RST = q | nok | (IN & armb), forced high while EN is low
* The comparator level reaches RST only while the one-shot is not armed. An
* armed trip must set the pulse latch first, so a slow comparator edge always
* ends in a whole pulse and never in a partial reset that the pulse misses.
xm50  s10    nok    vddl  VDD  sg13_lv_pmos w=0.6u  l=0.5u   ; three in series, 2x width
xm51  s11    IN     s10   VDD  sg13_lv_pmos w=0.6u  l=0.5u   ; level path open while IN is low
xm67  s11    armb   s10   VDD  sg13_lv_pmos w=0.6u  l=0.5u   ; or while armed
xm52  rstb   q      s11   VDD  sg13_lv_pmos w=0.6u  l=0.5u   ; three in series, 2x width
xm53  rstb   IN     s15   VSS  sg13_lv_nmos w=0.3u  l=0.13u  ; level path, disarmed only
xm68  s15    armb   VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
xm54  rstb   q      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  ; pulse path, the usual reset
xm55  rstb   nok    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; logic pull-down
xm56  RST    rstb   VDD   VDD  sg13_lv_pmos w=1u    l=0.18u  ; 40 fF load in under 1 ns
xm57  RST    EN     VDD   VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; holds RST high while EN is low
xm58  RST    rstb   s12   VSS  sg13_lv_nmos w=0.6u  l=0.13u  ; stacked pair, 2x width
xm59  s12    EN     VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u  ; stacked pair, 2x width

* FOUT = q & EN
xm60  foutb  q      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; logic pull-up
xm61  foutb  EN     VDD   VDD  sg13_lv_pmos w=0.3u  l=0.5u   ; holds FOUT low while EN is low
xm62  foutb  q      s13   VSS  sg13_lv_nmos w=0.3u  l=0.13u  ; stacked pair, 2x width
xm63  s13    EN     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  ; stacked pair, 2x width
xm64  s14    foutb  VDD   VDD  sg13_lv_pmos w=1u    l=0.5u   ; stacked pair, drives 50 fF, low off-current
xm65  FOUT   foutb  s14   VDD  sg13_lv_pmos w=1u    l=0.5u   ; stacked pair
xm66  FOUT   foutb  VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  ; drives 50 fF
.ends oneshot
