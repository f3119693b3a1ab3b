* Reference diode for the bench bias current
.subckt bias_mirror VSS IBIAS VBN PD

* 5 um fingers of 1 um length, the unit that the regulator's tail repeats forty times
xdiode IBIAS VBN VSS VSS sg13_lv_nmos w=20u l=1u ng=4 ; weak inversion at 10 uA, so the tail keeps its headroom
xjoin IBIAS VBN VSS rppd w=1u l=10u                   ; 2.6 kohm, closes the diode between its two ports

* power-down
xpulldown VBN PD VSS VSS sg13_lv_nmos w=2u l=0.13u    ; IBIAS flows through the join resistor and this switch, VBN within 4 mV of VSS

.ends
