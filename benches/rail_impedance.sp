maeladderfilter rail output impedance with the regulator loop closed
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

* test current into the rail, off during the tuning search
itest 0 vrail dc 0 ac 0

.include benches/tune.sp
.control
alter vsp ac = 0
alter vsn ac = 0
alter itest ac = 1
ac dec 20 100k 1g

let zout = abs(v(vrail))
meas ac zout_4m_ohm find zout at=4e6

print zout_4m_ohm
.endc
.end
