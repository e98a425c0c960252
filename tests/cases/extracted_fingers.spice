* igen-like cell, as Magic writes it: four fingers of one group, one of them
* turned round, a dummy, a three-segment rsil chain and its floating bodies
.subckt cell VDD VSS VX VA OUT
X0 OUT VX VDD VDD sg13_lv_pmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=30u pre_layout=0
X1 OUT VX VDD VDD sg13_lv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=30u pre_layout=0
X2 VDD VX OUT VDD sg13_lv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=30u pre_layout=0
X3 OUT VX VDD VDD sg13_lv_pmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=30u pre_layout=0
X4 OUT VX VDD VDD sg13_lv_pmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=2u pre_layout=0
X5 VDD VDD VDD VDD sg13_lv_pmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=30u pre_layout=0
X6 VA net_1 VSS rsil l=100u w=0.5u
X7 net_1 net_2 VSS rsil l=100u w=0.5u
X8 net_2 VSS VSS rsil l=100u w=0.5u
Cw0 OUT VX 1f
Cw1 net_1 VSS 4f
Cw2 net_1 net_2 1f
Cw3 net_2 OUT 2f
Cw4 body_1 VSS 20f
Cw5 body_1 net_1 1f
Rfloat0 body_1 0 1e15
.ends cell
