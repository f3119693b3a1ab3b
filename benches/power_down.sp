maeladderfilter power-down current and wake-up at the tuned code and pin
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential for the search
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

.save v(vdd) v(pd) v(vrail) v(outp) v(outn) i(vdd) i(vtune) @ibias[current]

.include benches/tune.sp
.control
op
let supply = v(vdd)
set supply = $&supply

* Rest of the power-down state, for the transient to reach. IBIAS is drawn
* from VDD in the fixture, so its current is taken out of the supply's.
alter vpd dc = $supply
op
let rest_current = -i(vdd) - @ibias[current]
set rest_current = $&rest_current
let rest_rail = v(vrail)
set rest_rail = $&rest_rail
alter vpd dc = 0

* Power-down from 20 ns and wake-up at 1520 ns, with edges of 0.5 ns. The
* supply current takes about a microsecond to come within 2% of its rest.
alter @vpd[pwl] = [ 0 0 20n 0 20.5n $supply 1520n $supply 1520.5n 0 ]
option method=gear reltol=1e-4
tran 0.1n 2200n 0 0.2n
linearize v(pd) v(vrail) v(outp) v(outn) i(vdd) i(vtune) @ibias[current]
let pd = v(pd)
let vrail = v(vrail)
let vocm = (v(outp) + v(outn))/2
let ibias_current = @ibias[current]
let supply_current = -i(vdd) - ibias_current
let vtune_current = -i(vtune)
let rest_current = 0*time + $rest_current
let rest_rail = 0*time + $rest_rail
set wr_singlescale
set wr_vecnames
wrdata power_down.txt pd vrail vocm supply_current ibias_current vtune_current rest_current rest_rail
.endc
.end
