maeladderfilter calibration pilot at the tuned point
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential, held at VCM in the transients.
* Each side's resistance is a conductance that the source_g pwl sets, 1/50 S in every
* analysis. With source_steps = 1 (the datasheet's run, not CI's) the end of the
* CAL-high transient steps the source through 25 and 100 ohm a side and open
* (1 Gohm), so the pilot's amplitude and harmonics are read against the source in
* the same run, without a start-up for each.
.param source_steps = 0
vsource_steps source_steps 0 dc {source_steps}
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
vsource_g source_g 0 dc 0.02 pwl(0 0.02 1 0.02)
bsp srcp inp i = v(srcp, inp) * v(source_g)
bsn srcn inn i = v(srcn, inn) * v(source_g)

* Second pilot on its own supply, for its supply current and, with CAL low, the
* capacitance that it adds to each input. Its inputs sit on sources at a copy of VCM.
evcm probe_vcm 0 vcm 0 1
vprobe_supply probe_vdd 0 dc {vdd}
vprobe_inp probe_inp probe_vcm dc 0 ac 0
vprobe_inn probe_inn probe_vcm dc 0 ac 0
xprobe probe_vdd vss refclk cal pd probe_vcm probe_inp probe_inn pilot

.include benches/tune.sp
.control
op
let rail_v = v(vrail)
let supply = v(vdd)
set supply_v = $&supply
let steps_on = v(source_steps)
set source_steps_v = $&steps_on

* The pilot's leakage with CAL low comes from the operating point, because a
* transient's average of the clock's charge is not exact to a nA. So does the DC
* current from each input into the pilot (positive into the pilot), which the
* dither's ladders must not draw while the block is off.
let supply_off_na = -i(vprobe_supply)*1e9
let pilot_dc_inp_na = -i(vprobe_inp)*1e9
let pilot_dc_inn_na = -i(vprobe_inn)*1e9
print rail_v supply_off_na pilot_dc_inp_na pilot_dc_inn_na

* The search sets the trim code by the sources' dc values, which a transient
* ignores for their pwl, so the code goes into the pwl as well.
let trim_high = tune_bit0*supply
set trim0_v = $&trim_high
let trim_high = tune_bit1*supply
set trim1_v = $&trim_high
let trim_high = tune_bit2*supply
set trim2_v = $&trim_high

* response at the pilot's harmonics, 19.2 MHz to 288 MHz
ac lin 15 19.2meg 288meg
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata pilot_ac.txt vdiff

* capacitance added to each input, CAL low, at 200 MHz
alter vsp ac = 0
alter vsn ac = 0
alter vprobe_inp ac = 1
ac lin 1 200meg 200meg
let cin_inp_ff = -imag(i(vprobe_inp))/(2*pi*200e6)*1e15
set cin_inp_v = $&cin_inp_ff
alter vprobe_inp ac = 0
alter vprobe_inn ac = 1
ac lin 1 200meg 200meg
let cin_inn_ff = -imag(i(vprobe_inn))/(2*pi*200e6)*1e15
let cin_inp_ff = $cin_inp_v
print cin_inp_ff cin_inn_ff

alter @vtrim0[pwl] = [ 0 $trim0_v 1 $trim0_v ]
alter @vtrim1[pwl] = [ 0 $trim1_v 1 $trim1_v ]
alter @vtrim2[pwl] = [ 0 $trim2_v 1 $trim2_v ]

* REFCLK at 38.4 MHz through the fixture's 50 ohm, edges of 150 ps, from 1 ns so
* that no edge falls on the end of a record
alter @vrefclk[pulse] = [ 0 $supply_v 1n 150p 150p 12.8708333n 26.0416667n ]

* CAL high from 4 ns. The record is 29 pilot periods of 1024 steps each at 50 ohm a
* side, then with source_steps 11 periods each at 25 ohm, 100 ohm and open (3 to
* settle, 8 read).
alter @vcal[pwl] = [ 0 0 4n 0 4.2n $supply_v ]
option method=gear reltol=1e-4
if $source_steps_v > 0.5
  alter @vsource_g[pwl] = [ 0 0.02 1510.41667n 0.02 1510.46667n 0.04 2083.33333n 0.04 2083.38333n 0.01 2656.25n 0.01 2656.30n 1e-9 ]
  tran 50.8626302p 3229.16667n 0 50p
else
  tran 50.8626302p 1510.41667n 0 50p
end
linearize v(outp) v(outn) v(inp) v(inn) v(vcm) i(vprobe_supply)
let vdiff = v(outp) - v(outn)
let input_cm = (v(inp) + v(inn))/2
let common_mode = v(vcm)
let supply_current = -i(vprobe_supply)
wrdata pilot_on.txt vdiff input_cm common_mode supply_current
destroy

* CAL low with REFCLK running, 12 pilot periods, 50 ohm a side
alter @vcal[pwl] = [ 0 0 1 0 ]
alter @vsource_g[pwl] = [ 0 0.02 1 0.02 ]
tran 50.8626302p 625n 0 50p
linearize v(outp) v(outn) v(inp) v(inn) v(vcm) i(vprobe_supply)
let vdiff = v(outp) - v(outn)
let input_cm = (v(inp) + v(inn))/2
let common_mode = v(vcm)
let supply_current = -i(vprobe_supply)
wrdata pilot_off.txt vdiff input_cm common_mode supply_current
.endc
.end
