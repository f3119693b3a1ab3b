* ladder_core, extracted by Magic
.subckt ladder_core VRAIL VSS INP INN OUTP OUTN VCM TRIM0 TRIM1 TRIM2
X0 n1p__a_1t1 INP__label2xt1 VRAIL__label0xt1 VRAIL__label0xt9 sg13_lv_pmos ad=0.532p pd=3.18u as=0.532p ps=3.18u w=2.8u l=0.2u pre_layout=0
X1 VRAIL__label0xt2 INP__label2xt2 n1p__a_1t2 VRAIL__label0xt9 sg13_lv_pmos ad=0.532p pd=3.18u as=0.532p ps=3.18u w=2.8u l=0.2u pre_layout=0
X2 n1p__a_1t3 INP__label2xt3 VSS__label1xt1 VSS__label1xt9 sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.2u pre_layout=0
X3 xtrim1p_bottom0__a_2t1 TRIM0__label7xt1 VSS__label1xt2 VSS__label1xt9 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X4 n1p__a_1t4 n1n__a_3t1 cap_cmim l=29.1u w=29.1u
Rw0 VRAIL VRAIL__label0xt1 10.5
Rw1 VRAIL__label0xt1 VRAIL__label0xt2 12.5
Rw2 VSS VSS__label1xt1 20.2
Rw3 VSS__label1xt1 VSS__label1xt2 3.1
Cw0 n1p__a_1t1 VSS 1.2e-15
.ends ladder_core
