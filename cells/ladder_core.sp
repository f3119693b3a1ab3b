* third-order Butterworth gyrator ladder, node N3 scaled by 2
.include transconductor.sp
.include trim_bank.sp

.subckt ladder_core VRAIL VSS INP INN OUTP OUTN VCM TRIM0 TRIM1 TRIM2
* G = 80 unit fingers of 1.4/2.8 um, 13 mS at a 0.89 V rail at tt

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

* Node capacitors. Each node is a fixed floating MIM and a binary trim bank a
* side, sized as shares of C = G/wc, 2G/wc and G/(2 wc) with G = 13.0 mS
* (10.3, 20.7 and 5.2 pF a side). A trim unit is 0.16 of C at every node, so
* that one code scales the three nodes alike. The fixed part brings each node
* to 0.61 of C with every trim bit off, which is all that N3's own parasitics
* leave. The fixed MIM is two anti-parallel halves, so that each side sees
* the bottom plate of one half.
xc1a n1n n1p cap_cmim w=33.1u l=12.8u
xc1b n1p n1n cap_cmim w=33.1u l=12.8u
xc2a n2n n2p cap_cmim w=47u l=33.6u
xc2b n2p n2n cap_cmim w=47u l=33.6u
xtrim1p n1p VSS TRIM0 TRIM1 TRIM2 trim_bank side=33.1u fingers=13
xtrim1n n1n VSS TRIM0 TRIM1 TRIM2 trim_bank side=33.1u fingers=13
xtrim2p n2p VSS TRIM0 TRIM1 TRIM2 trim_bank side=47u fingers=25
xtrim2n n2n VSS TRIM0 TRIM1 TRIM2 trim_bank side=47u fingers=25
xtrim3p OUTP VSS TRIM0 TRIM1 TRIM2 trim_bank side=23.4u fingers=6
xtrim3n OUTN VSS TRIM0 TRIM1 TRIM2 trim_bank side=23.4u fingers=6

* common mode for the source, replica of the trip point
xrep VCM VCM VRAIL VSS inverter ng=8       ; about 1.3 kohm, the source draws no DC current

.ends ladder_core
