* Tuning search, the calibration that the host runs. The trim code is the
* smallest, so the least capacitance and the lowest G and power, whose -3 dB
* frequency with the pin at 0.855 V is still at most 200 MHz, or 7 where none
* is. Its pin then sits at 0.855 V or above, which leaves room for the rail to
* fall when the part warms up. At tt the threshold lies midway between the pins
* of codes 1 and 2, so mismatch or a slightly faster process does not push a
* typical part to code 3, which would cost about 2.9 mW. Then VTUNE is bisected within 0.80 to 1.00 V
* until f-3dB, taken 3 dB below the gain at 10 MHz, is 200 MHz.
.control
.include benches/tune_code.sp
.include benches/tune_pin.sp
.endc
