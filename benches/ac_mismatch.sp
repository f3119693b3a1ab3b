maeladderfilter tuning under mismatch, one sample
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

.include benches/tune.sp
.control
op
let rail_v = v(vrail)
let rail_error_mv = abs(v(vrail) - v(vtune))*1000
let power_mw = -v(vdd)*i(vdd)*1000
print rail_v rail_error_mv power_mw

ac dec 40 1meg 2g
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ac.txt vdiff
.endc
.end
