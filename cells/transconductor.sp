* Nauta transconductor, inverting: i(outp) = -gm_a v(inp)
.include inverter.sp

.subckt transconductor inp inn outp outn vdd vss na=80 nb=28 nc=26 nn=10
* signal pair
xap inp outp vdd vss inverter ng={na}
xan inn outn vdd vss inverter ng={na}

* common-mode control, gm_b = 0.350 gm_a and gm_c = 0.325 gm_a
xcp outp outp vdd vss inverter ng={nc}
xcn outn outn vdd vss inverter ng={nc}
xbp outp outn vdd vss inverter ng={nb}
xbn outn outp vdd vss inverter ng={nb}

* negative resistance against the output conductance, quarter-width unit
* so that one step is 0.31% of gm_a in a full cell
xnp outp outn vdd vss inverter ng={nn} wn=0.35u wp=0.7u
xnn outn outp vdd vss inverter ng={nn} wn=0.35u wp=0.7u
.ends transconductor

* full cell of transconductance G, 80 unit fingers
.subckt transconductor_full inp inn outp outn vdd vss
xcell inp inn outp outn vdd vss transconductor na=80 nb=28 nc=26 nn=10
.ends transconductor_full

* half cell for the N3 side of the ladder, scaled by 2
.subckt transconductor_half inp inn outp outn vdd vss
xcell inp inn outp outn vdd vss transconductor na=40 nb=14 nc=13 nn=5
.ends transconductor_half
