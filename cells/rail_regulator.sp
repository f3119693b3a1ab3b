* Rail regulator: five-transistor OTA driving a PMOS pass device
.subckt rail_regulator VDD VSS VREF VSENSE VOUT VBN

* Input dividers
* Both inputs are scaled by 2/3 so that at 1.14 V the tail stays saturated at VREF = 0.80 V
* and the pass gate can still be pulled low enough at VREF = 1.00 V. Each divider is three
* equal units, so the rail still equals VREF. The sense units are 4.3 kohm against the
* reference's 13 kohm, which keeps the divider's slow settling step below 50 ns. A pin load
* of 50 kohm raised the rail impedance at 4 MHz by a tenth, so the pin keeps 39 kohm.
xreference_top VREF reference_tap VSS rppd w=1u l=50u       ; 39 kohm from the pin to VSS
xreference_bottom1 reference_tap reference_mid VSS rppd w=1u l=50u
xreference_bottom2 reference_mid VSS VSS rppd w=1u l=50u
xsense_top VSENSE sense_tap VSS rppd w=3u l=50u
xsense_bottom1 sense_tap sense_mid VSS rppd w=3u l=50u
xsense_bottom2 sense_mid VSS VSS rppd w=3u l=50u

* The speed-up capacitor compensates the sense divider against the pair's input capacitance,
* so the pair sees 2/3 of the rail up to the crossover. With less, the loop loses gain and
* phase above 1 MHz.
xsense_speedup VSENSE sense_tap cap_cmim w=75u l=75u         ; 8.4 pF

* Input pair
xinput_sense mirror sense_tap tail VSS sg13_lv_nmos w=256u l=4u ng=32      ; L = 4 um because this kit's NMOS has a low output resistance at short L
xinput_reference gate reference_tap tail VSS sg13_lv_nmos w=256u l=4u ng=32

* PMOS mirror
xload_diode mirror mirror VDD VDD sg13_lv_pmos w=512u l=1u ng=64          ; VSG in the middle of the pass gate's range over the corners, which centres the error
xload_output gate mirror VDD VDD sg13_lv_pmos w=512u l=1u ng=64

* Tail
xtail tail VBN VSS VSS sg13_lv_nmos w=800u l=1u ng=160      ; forty bias diode units, 400 uA, for the gm that sets the rail impedance at a few MHz

* Pass device
* L = 0.13 um has two thirds of the gate capacitance of 0.2 um and more current at the
* fast corners, where the filter draws the most. The width is set by ff at 85 C with
* VDD = 1.14 V and the pin at 1.00 V, 56 mA through 0.14 V.
xpass VOUT gate VDD VDD sg13_lv_pmos w=12000u l=0.13u ng=2400

* Rail decoupling
* 192 pF lowers the rail impedance at the tones' second harmonics and sum (120 to 128 MHz),
* which also mix into the third-order products, and still leaves 64 deg of margin at tt.
xdecap VSS VOUT VSS VSS sg13_lv_nmos w=1600u l=10u ng=160     ; inverted thin oxide

* estimated wire loads
cwreference reference_tap VSS 10f
cwreferencemid reference_mid VSS 5f
cwsense sense_tap VSS 10f
cwsensemid sense_mid VSS 5f
cwmirror mirror VSS 10f
cwtail tail VSS 10f
cwgate gate VSS 50f

.ends
