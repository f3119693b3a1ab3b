maeladderfilter two-tone intermodulation at 60 and 64 MHz
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, two tones of 70 mV peak differential each
vsp srcp vcm dc 0 ac 0.5 sin(0 35m 60meg)
vsp2 emfp srcp dc 0 sin(0 35m 64meg)
vsn srcn vcm dc 0 ac -0.5 sin(0 -35m 60meg)
vsn2 emfn srcn dc 0 sin(0 -35m 64meg)
rsp emfp inp 50
rsn emfn inn 50

.include benches/tune.sp
.control
* 250 ns window after 150 ns of settling, 4096 steps
option method=gear reltol=1e-4
tran 61.03515625p 400n 150n 50p
linearize v(emfp) v(emfn) v(outp) v(outn)
let vemf = v(emfp) - v(emfn)
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata im3.txt vemf vdiff
.endc
.end
