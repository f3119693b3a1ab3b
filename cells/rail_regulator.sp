* Rail regulator: five-transistor OTA driving a PMOS pass device
.subckt rail_regulator VDD VSS VREF VSENSE VOUT VBN

* Input dividers
* Both inputs are scaled by 2/3 so that at 1.14 V the tail stays saturated at VREF = 0.80 V
* and the pass gate can still be pulled low enough at VREF = 1.00 V. The two dividers use the
* same unit resistor, so the rail still equals VREF.
xreference_top VREF reference_tap VSS rppd w=1u l=50u       ; 13 kohm unit, about 23 uA at 0.9 V
xreference_bottom1 reference_tap reference_mid VSS rppd w=1u l=50u
xreference_bottom2 reference_mid VSS VSS rppd w=1u l=50u
xsense_top VSENSE sense_tap VSS rppd w=1u l=50u
xsense_bottom1 sense_tap sense_mid VSS rppd w=1u l=50u
xsense_bottom2 sense_mid VSS VSS rppd w=1u l=50u

* Without this capacitor the sense divider and the pair's gate capacitance put a pole near
* the loop's crossover, which costs about 20 degrees of phase margin.
xsense_speedup VSENSE sense_tap cap_cmim w=30u l=30u         ; 1.35 pF, about twice the pair's input capacitance

* Input pair
xinput_sense mirror sense_tap tail VSS sg13_lv_nmos w=64u l=2u ng=16       ; W/L 32 in moderate inversion, L = 2 um for gain and, in this kit, a lower VGS than short channels
xinput_reference gate reference_tap tail VSS sg13_lv_nmos w=64u l=2u ng=16

* PMOS mirror
xload_diode mirror mirror VDD VDD sg13_lv_pmos w=32u l=1u ng=8            ; VSG near the pass device's, which centres the systematic error, L = 1 um keeps the mirror pole near 100 MHz
xload_output gate mirror VDD VDD sg13_lv_pmos w=32u l=1u ng=8

* Tail
xtail tail VBN VSS VSS sg13_lv_nmos w=100u l=1u ng=20       ; five bias diode units, 50 uA, still 43 uA where its VDS is lowest (ss, -20 C, VREF 0.80 V)

* Pass device
* The OTA gain is only about 25, so the rail error follows the spread of the gate voltage
* over corners and load. A wide device keeps that spread small.
xpass VOUT gate VDD VDD sg13_lv_pmos w=6000u l=0.2u ng=1200  ; 12 mA at VSG 0.56 V and VDS 0.14 V (ss, -20 C), 33 mA at VSG 0.47 V (ff, 85 C), L = 0.2 um carries the most at ss

* Rail decoupling
* The gate pole is the dominant one, so more capacitance here pulls the output pole into the
* crossover and lowers the phase margin. The filter's even-order common-mode current ripples
* the rail and costs IM3, so we take 96 pF, which still leaves about 80 deg at tt.
xdecap VSS VOUT VSS VSS sg13_lv_nmos w=800u l=10u ng=80       ; 96 pF of inverted thin oxide

* estimated wire loads
cwreference reference_tap VSS 10f
cwreferencemid reference_mid VSS 5f
cwsense sense_tap VSS 10f
cwsensemid sense_mid VSS 5f
cwmirror mirror VSS 10f
cwtail tail VSS 10f
cwgate gate VSS 50f

.ends
