* sg13_lv inverter, ng unit fingers
.subckt inverter in out vdd vss ng=1 wn=1.4u wp=2.8u l=0.2u
* L of 0.2 um gives a unit gm/(2 pi C) of about 2.4 GHz at a 0.9 V rail
* wp = 2 wn puts the trip point near half the rail
* 1.4 um NMOS fingers set G, and so the noise at the slow corners
xmn out in vss vss sg13_lv_nmos w={ng*wn} l={l} ng={ng}
xmp out in vdd vdd sg13_lv_pmos w={ng*wp} l={l} ng={ng}
.ends inverter
