maeladderfilter transient from power-up, 20 MHz and 600 MHz tones
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, tones of 70 mV peak differential each from 1000 ns
vsp srcp vcm dc 0 ac 0.5 sin(0 35m 20meg 1000n)
vsp2 emfp srcp dc 0 sin(0 35m 600meg 1000n)
vsn srcn vcm dc 0 ac -0.5 sin(0 -35m 20meg 1000n)
vsn2 emfn srcn dc 0 sin(0 -35m 600meg 1000n)
rsp emfp inp 50
rsn emfn inn 50

.include benches/tune.sp
.control
* supply ramp of 20 ns from zero
op
let supply = v(vdd)
alter @vdd[pwl] = [ 0 0 20n $&supply ]

* The bias current and the tuning pin come from blocks on the same supply,
* so they ramp with it and the bias starts up in the bench.
alter @ibias[pwl] = [ 0 0 20n 10u ]
let pin = tune_v
alter @vtune[pwl] = [ 0 0 20n $&pin ]

* trim pins from logic on the same supply, so they ramp with it
let trim_high = tune_bit0*supply
alter @vtrim0[pwl] = [ 0 0 20n $&trim_high ]
let trim_high = tune_bit1*supply
alter @vtrim1[pwl] = [ 0 0 20n $&trim_high ]
let trim_high = tune_bit2*supply
alter @vtrim2[pwl] = [ 0 0 20n $&trim_high ]

* 1500 ns is 24576 steps of 250 ns / 4096
option method=gear reltol=1e-4
tran 61.03515625p 1500n 0 50p
linearize v(emfp) v(emfn) v(outp) v(outn) v(vrail) v(vdd) i(vdd)
let vemf = v(emfp) - v(emfn)
let vdiff = v(outp) - v(outn)
let vrail = v(vrail)
let vocm = (v(outp) + v(outn))/2
let power = -v(vdd)*i(vdd)
let supply_current = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata function.txt vemf vdiff vrail vocm power supply_current
.endc
.end
