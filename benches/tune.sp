* Tuning search, the calibration that the host runs. The trim code is the
* smallest, so the least capacitance and the lowest G and power, whose -3 dB
* frequency with the pin at 0.865 V is still at most 200 MHz, or 7 where none
* is. Its pin then sits at 0.865 V or above, which leaves room for the rail to
* fall when the part warms up. Then VTUNE is bisected within 0.80 to 1.00 V
* until f-3dB, taken 3 dB below the gain at 10 MHz, is 200 MHz.
.control
op
let tune_supply = v(vdd)
set tune_supply = $&tune_supply
destroy

* trim code
alter vtune dc = 0.865
set trim_code = 7
foreach tune_code 7 6 5 4 3 2 1 0
  let tune_bit0 = $tune_code % 2
  let tune_bit1 = floor($tune_code/2) % 2
  let tune_bit2 = floor($tune_code/4)
  alter vtrim0 dc = tune_bit0*$tune_supply
  alter vtrim1 dc = tune_bit1*$tune_supply
  alter vtrim2 dc = tune_bit2*$tune_supply
  ac dec 40 1meg 2g
  let tune_gain = vdb(outp,outn)
  meas ac tune_g10 find tune_gain at=10e6
  let tune_limit = tune_g10 - 3
  meas ac tune_f3 when tune_gain=tune_limit fall=1
  if tune_f3 <= 200e6
    set trim_code = $tune_code
  end
  destroy
end
let tune_bit0 = $trim_code % 2
let tune_bit1 = floor($trim_code/2) % 2
let tune_bit2 = floor($trim_code/4)
alter vtrim0 dc = tune_bit0*$tune_supply
alter vtrim1 dc = tune_bit1*$tune_supply
alter vtrim2 dc = tune_bit2*$tune_supply

* tuning pin
set tune_lo = 0.80
set tune_hi = 1.00
let tune_step = 0
while tune_step < 11
  let tune_mid = ($tune_lo + $tune_hi)/2
  alter vtune dc = tune_mid
  ac dec 40 1meg 2g
  let tune_gain = vdb(outp,outn)
  meas ac tune_g10 find tune_gain at=10e6
  let tune_limit = tune_g10 - 3
  meas ac tune_f3 when tune_gain=tune_limit fall=1
  if tune_f3 > 200e6
    set tune_hi = $&tune_mid
  else
    set tune_lo = $&tune_mid
  end
  destroy
  let tune_step = tune_step + 1
end
let tune_v = ($tune_lo + $tune_hi)/2
alter vtune dc = tune_v
echo "trim_code = $trim_code"
.endc
