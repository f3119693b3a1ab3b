maeladderfilter differential output offset, one mismatch sample
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source at zero EMF
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

.include benches/tune.sp
.control
op
* signed, since the sigma of the magnitude reads low
let offset_mv = (v(outp) - v(outn))*1000
print offset_mv
.endc
.end
