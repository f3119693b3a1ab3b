* trim code search, the first half of the tuning search (benches/tune.sp)
op
let tune_supply = v(vdd)
set tune_supply = $&tune_supply
destroy

* trim code
alter vtune dc = 0.855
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
