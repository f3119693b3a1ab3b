maeladderfilter cut-off against temperature, code and pin held from 27 C
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

.control
* code and pin tuned at 27 C
option temp=27
.include benches/tune_code.sp
.include benches/tune_pin.sp
op
let held_pin_v = v(vtune)
let held_code = $trim_code
print held_pin_v held_code
set held_pin = $&held_pin_v
destroy

* Held from 27 C, then the pin tuned again at each temperature and the slope
* read 2 K above it, which is what the host's tracking step leaves to drift.
echo "drift: temp_C f3db_MHz pin_V slope_pct_per_K"
foreach temperature -20 -10 0 17 27 37 50 65 75 85
  option temp=$temperature
  alter vtune dc = $held_pin
  ac dec 40 1meg 2g
  let drift_gain = vdb(outp,outn)
  meas ac drift_g10 find drift_gain at=10e6
  let drift_limit = drift_g10 - 3
  meas ac drift_f3 when drift_gain=drift_limit fall=1
  let drift_mhz = drift_f3/1e6
  set held_mhz = $&drift_mhz
  destroy

  .include benches/tune_pin.sp
  set tuned_pin = $&tune_v
  let warmer = $temperature + 2
  option temp=$&warmer
  ac dec 40 1meg 2g
  let drift_gain = vdb(outp,outn)
  meas ac drift_g10 find drift_gain at=10e6
  let drift_limit = drift_g10 - 3
  meas ac drift_f3 when drift_gain=drift_limit fall=1
  let drift_slope = ln(drift_f3/200e6)/2*100
  echo "drift: $temperature $held_mhz $tuned_pin $&drift_slope"
  destroy
end
.endc
.end
