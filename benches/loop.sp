maeladderfilter rail regulator loop gain at the tuned rail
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
ac dec 20 10 10g

* loop gain
let loop_gain = -v(vrail) / v(vsense)
let magnitude_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)

* crossover and margin
* These measures fail, and so does the run, when the gain never crosses 0 dB.
meas ac dc_loop_gain_db find magnitude_db at=10
meas ac crossover_hz when magnitude_db=0 fall=last
meas ac crossover_phase_deg find phase_deg at=crossover_hz
let phase_margin_deg = 180 + crossover_phase_deg

print dc_loop_gain_db
print phase_margin_deg
.endc
.end
