* devices.sp  sg13_lv devices at the design's current densities

*------------------------------------------------------------------------------
* diode-connected devices, each at the current it carries in the macro
*------------------------------------------------------------------------------
* Every device has a twin at 1.02 times the current, for gm/Id. Mirror unit
* at 3.5 nA, pass device at 2 uA, OTA pair and OTA load at 50 nA, and the
* reset switch for its on-resistance.
vdd   vdd   0     {vdd}
iu    du    0     3.5n
xu    du    du    vdd  vdd  sg13_lv_pmos w=0.4u l=30u
iu2   du2   0     3.57n
xu2   du2   du2   vdd  vdd  sg13_lv_pmos w=0.4u l=30u
ip    dp    0     2u
xp    dp    dp    vdd  vdd  sg13_lv_pmos w=40u l=1u ng=8
ip2   dp2   0     2.04u
xp2   dp2   dp2   vdd  vdd  sg13_lv_pmos w=40u l=1u ng=8
ii    di    0     50n
xi    di    di    vdd  vdd  sg13_lv_pmos w=4u l=2u ng=2
ii2   di2   0     51n
xi2   di2   di2   vdd  vdd  sg13_lv_pmos w=4u l=2u ng=2
il    0     dl    50n
xl    dl    dl    0    0    sg13_lv_nmos w=0.5u l=10u
il2   0     dl2   51n
xl2   dl2   dl2   0    0    sg13_lv_nmos w=0.5u l=10u
vs    ds    0     0.05
xs    ds    vdd   0    0    sg13_lv_nmos w=1.5u l=0.13u

.control
set num_threads=1
op
let vsg_unit_mv = (v(vdd)-v(du))*1000
let gmid_unit = ln(1.02)/(v(du)-v(du2))
let vsg_pass_mv = (v(vdd)-v(dp))*1000
let gmid_pass = ln(1.02)/(v(dp)-v(dp2))
let vsg_pair_mv = (v(vdd)-v(di))*1000
let gmid_pair = ln(1.02)/(v(di)-v(di2))
let vgs_load_mv = v(dl)*1000
let gmid_load = ln(1.02)/(v(dl2)-v(dl))
let ron_switch_ohm = 0.05/(-i(vs))
print vsg_unit_mv gmid_unit vsg_pass_mv gmid_pass vsg_pair_mv gmid_pair
print vgs_load_mv gmid_load ron_switch_ohm
.endc
.end
