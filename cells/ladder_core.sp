* third-order Butterworth gyrator ladder, node N3 scaled by 2
.include transconductor.sp

.subckt ladder_core VRAIL VSS INP INN OUTP OUTN VCM
* G = 80 unit fingers, about 8 mS at the tuned rail

* input transconductor, outputs crossed for +G
xgin INP INN n1n n1p VRAIL VSS transconductor_full

* source termination at N1
xt1 n1p n1n n1p n1n VRAIL VSS transconductor_full

* gyrator N1-N2, forward path crossed
xg12 n1p n1n n2n n2p VRAIL VSS transconductor_full
xg21 n2p n2n n1p n1n VRAIL VSS transconductor_full

* gyrator N2-N3, the N3 side in half cells
xg23 n2p n2n OUTN OUTP VRAIL VSS transconductor_full
xg32 OUTP OUTN n2p n2n VRAIL VSS transconductor_half

* load termination at N3, half cell
xt3 OUTP OUTN OUTP OUTN VRAIL VSS transconductor_half

* node capacitors, floating, (C - Cpar)/2 with C = G/wc, 2G/wc, G/(2 wc)
xc1 n1p n1n cap_cmim w=35u l=35u
xc2 n2p n2n cap_cmim w=60u l=60u
xc3 OUTP OUTN cap_cmim w=20u l=20u

* common mode for the source, replica of the trip point
xrep VCM VCM VRAIL VSS inverter ng=8

* estimated wire loads
cw1p n1p VSS 40f
cw1n n1n VSS 40f
cw2p n2p VSS 30f
cw2n n2n VSS 30f
cw3p OUTP VSS 30f
cw3n OUTN VSS 30f
.ends ladder_core
