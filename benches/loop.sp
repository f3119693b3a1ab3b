maeladderfilter rail regulator loop gain at the tuned rail and over the pin window
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

.include benches/tune.sp
.control
* probe between the rail and the sense input, signal source off
alter vsp ac = 0
alter vsn ac = 0
alter vprobe ac = 1

* The host moves the pin over the whole window with the code held, so the
* loop is measured at the tuned pin and at both ends and the middle.
let tuned_pin = tune_v
set loop_pins = ( $&tuned_pin 0.80 0.90 1.00 )
set loop_names = ( tuned low middle top )
set margin_least = 360
set gain_least = 1000
let position = 1
foreach loop_pin $loop_pins
  alter vtune dc = $loop_pin
  ac dec 20 10 10g

  * loop gain
  let loop_gain = -v(vrail) / v(vsense)
  let magnitude_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)

  * crossover and margin
  * These measures fail, and so does the run, when the gain never crosses 0 dB.
  meas ac loop_dc_db find magnitude_db at=10
  meas ac loop_crossover_hz when magnitude_db=0 fall=last
  meas ac loop_crossover_phase_deg find phase_deg at=loop_crossover_hz
  let loop_margin = 180 + loop_crossover_phase_deg
  let loop_crossover_mhz = loop_crossover_hz / 1e6
  set loop_name = $loop_names[$&position]
  echo "phase_margin_{$loop_name}_deg = $&loop_margin"
  echo "dc_loop_gain_{$loop_name}_db = $&loop_dc_db"
  echo "crossover_{$loop_name}_mhz = $&loop_crossover_mhz"
  if position = 1
    set margin_tuned = $&loop_margin
    set gain_tuned = $&loop_dc_db
  end
  if loop_margin < $margin_least
    set margin_least = $&loop_margin
  end
  if loop_dc_db < $gain_least
    set gain_least = $&loop_dc_db
  end
  destroy
  let position = position + 1
end

* the locked row keeps its names at the tuned pin
echo "phase_margin_deg = $margin_tuned"
echo "dc_loop_gain_db = $gain_tuned"
echo "phase_margin_min_deg = $margin_least"
echo "dc_loop_gain_min_db = $gain_least"
.endc
.end
