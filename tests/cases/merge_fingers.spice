* three fingers in both orientations, a diode pair, a single finger, wiring and a MIM
.subckt fingers D1 G1 S1 D2 G2 VDD VSS
X0 D1 G1 S1 VSS sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.2u pre_layout=0
X1 S1 G1 D1 VSS sg13_lv_nmos ad=0.476p pd=3.08u as=0.266p ps=1.78u w=1.4u l=0.2u pre_layout=0
X2 D1 G1 S1 VSS sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.2u pre_layout=0
X3 D2 D2 VDD VDD sg13_lv_pmos ad=0.532p pd=3.18u as=0.532p ps=3.18u w=2.8u l=0.2u pre_layout=0
X4 VDD D2 D2 VDD sg13_lv_pmos ad=0.952p pd=6.28u as=0.532p ps=3.18u w=2.8u l=0.2u pre_layout=0
X5 D2 G2 VSS VSS sg13_lv_nmos ad=66.5f pd=0.73u as=0.119p ps=1.38u w=0.35u l=0.2u pre_layout=0
Cw0 D1 VSS 1.5e-15
Cw1 D1 D2 0.4f
X6 D1 D2 cap_cmim l=10u w=10u
.ends
