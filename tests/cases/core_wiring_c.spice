* ladder_core, extracted by Magic
.subckt ladder_core VRAIL VSS INP INN OUTP OUTN VCM TRIM0 TRIM1 TRIM2
X0 n1p INP VRAIL VRAIL sg13_lv_pmos ad=0.532p pd=3.18u as=0.532p ps=3.18u w=2.8u l=0.2u pre_layout=0
X1 VRAIL INP n1p VRAIL sg13_lv_pmos ad=0.532p pd=3.18u as=0.532p ps=3.18u w=2.8u l=0.2u pre_layout=0
X2 n1p INP VSS VSS sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.2u pre_layout=0
X3 xtrim1p_bottom0 TRIM0 VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X4 n1p n1n cap_cmim l=29.1u w=29.1u
Cw0 n1p VSS 1.2e-15
.ends ladder_core
