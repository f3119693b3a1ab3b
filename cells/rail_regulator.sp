* Rail regulator: five-transistor OTA driving a PMOS pass device
.subckt rail_regulator VDD VSS VREF VSENSE VOUT VBN PD

* Input dividers
* Both inputs are scaled by 2/3 so that at 1.14 V the tail stays saturated at VREF = 0.80 V
* and the pass gate can still be pulled low enough at VREF = 1.00 V. Each divider is three
* equal units, so the rail still equals VREF. A pin load of 50 kohm raised the rail
* impedance at 4 MHz by a tenth, so the pin keeps 39 kohm.
xreference_top VREF reference_tap VSS rppd w=1u l=50u       ; 39 kohm from the pin to VSS
xreference_bottom1 reference_tap reference_mid VSS rppd w=1u l=50u
xreference_bottom2 reference_mid VSS VSS rppd w=1u l=50u

* The sense units are 1.4 kohm (0.2 mA from the rail) for the wake-up. The rail comes up from
* VSS faster than the speed-up capacitor's slow step, which then holds the rail low until it
* settles. With 4.3 kohm units that step took 60 ns and the wake-up 320 ns at tt.
xsense_top VSENSE sense_tap VSS rppd w=9u l=50u
xsense_bottom1 sense_tap sense_mid VSS rppd w=9u l=50u
xsense_bottom2 sense_mid VSS VSS rppd w=9u l=50u

* The speed-up capacitor is larger than the pair's input capacitance needs for a flat divider,
* so the pair sees more than 2/3 of the rail from about 8 MHz up, which adds phase lead near
* the crossover.
xsense_speedup VSENSE sense_tap cap_cmim w=96u l=96u         ; 13.8 pF

* Input pair
* L = 2 um gives nearly twice the gm of a 4 um pair in the same gate area, which the loop
* gain at 4 MHz needs. The area is kept, so the reference tap still settles in about 50 ns.
xinput_sense mirror sense_tap tail VSS sg13_lv_nmos w=512u l=2u ng=64
xinput_reference gate reference_tap tail VSS sg13_lv_nmos w=512u l=2u ng=64

* PMOS mirror
* The OTA's gain is only 25 to 30, so the rail error grows as the pass gate moves. This width
* sets the mirror's VSG, where the error is zero, inside the gate's range over the corners.
xload_diode mirror mirror VDD VDD sg13_lv_pmos w=400u l=1u ng=50
xload_output gate mirror VDD VDD sg13_lv_pmos w=400u l=1u ng=50

* Tail
xtail tail VBN VSS VSS sg13_lv_nmos w=800u l=1u ng=160      ; forty bias diode units, 400 uA, for the gm that sets the rail impedance at a few MHz

* Pass device
* L = 0.13 um has two thirds of the gate capacitance of 0.2 um and more current at the
* fast corners, where the filter draws the most. The width is set by ff at 85 C with
* VDD = 1.14 V and the pin at 1.00 V, 56 mA through 0.14 V, where it runs in triode.
xpass VOUT gate VDD VDD sg13_lv_pmos w=12000u l=0.13u ng=2400

* Compensation
* The gate node is the dominant pole and the rail the second one, at its load conductance
* against the decoupling. With the pin at 0.80 V at ss and -20 C the filter draws 0.5 mA and
* that pole falls to 6 MHz. The capacitor feeds the rail back to the gate, so above a few MHz
* the pass device also loads the rail with about gm Cc/(Cc + Cgate), which moves the pole up
* with the load current. The resistor puts a zero near 9 MHz, below the crossover.
xmiller_resistor gate miller VSS rppd w=2u l=11.5u          ; 1.5 kohm
xmiller_capacitor miller VOUT cap_cmim w=89u l=89u          ; 11.9 pF

* Rail decoupling
* 192 pF lowers the rail impedance at the tones' second harmonics and sum (120 to 128 MHz),
* which also mix into the third-order products.
xdecap VSS VOUT VSS VSS sg13_lv_nmos w=1600u l=10u ng=160     ; inverted thin oxide

* Power-down
* The bias mirror takes the tail's gate to VSS. The rail is pulled to VSS as well, because
* the pass device still leaks up to 51 uA at ff and 85 C, which would rest the rail near
* 0.1 V on the sense divider and the filter.
xpd_inverter_n power_up PD VSS VSS sg13_lv_nmos w=1u l=0.13u      ; drives the pull-up's gate only
xpd_inverter_p power_up PD VDD VDD sg13_lv_pmos w=2u l=0.13u
xgate_pullup gate power_up VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2  ; pass gate to VDD within 40 ns, leaks nA against the OTA's 0.2 mA
xrail_pulldown VOUT PD VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2     ; rail within 3 mV of VSS against that leakage

* estimated wire loads
cwpower_up power_up VSS 5f
cwreference reference_tap VSS 10f
cwreferencemid reference_mid VSS 5f
cwsense sense_tap VSS 10f
cwsensemid sense_mid VSS 5f
cwmirror mirror VSS 10f
cwtail tail VSS 10f
cwgate gate VSS 50f
cwmiller miller VSS 10f

.ends
