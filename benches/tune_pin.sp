* tuning pin bisection, the second half of the tuning search (benches/tune.sp)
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
