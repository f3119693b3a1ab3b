maeladderfilter common-mode loop gain of the N1-N2 gyrator
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential for the search
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

* Copy of the core's transconductors on copies of the tuned rail and trip
* point, opened at the gates of xg21 (N2 to N1). The N2-N3 loop stays closed.
erail copy_vrail 0 vrail 0 1
etrip copy_trip 0 vcm 0 1
rcopy_inp copy_trip copy_inp 50
rcopy_inn copy_trip copy_inn 50

* ladder_core, transconductors only
xcopy_gin copy_inp copy_inn copy_n1n copy_n1p copy_vrail 0 transconductor_full
xcopy_t1 copy_n1p copy_n1n copy_n1p copy_n1n copy_vrail 0 transconductor_full
xcopy_g12 copy_n1p copy_n1n copy_n2n copy_n2p copy_vrail 0 transconductor_full
xcopy_g21 copy_b2p copy_b2n copy_n1p copy_n1n copy_vrail 0 transconductor_full
xcopy_g23 copy_n2p copy_n2n copy_n3n copy_n3p copy_vrail 0 transconductor_full
xcopy_g32 copy_n3p copy_n3n copy_n2p copy_n2n copy_vrail 0 transconductor_half
xcopy_t3 copy_n3p copy_n3n copy_n3p copy_n3n copy_vrail 0 transconductor_half

* The same common-mode stimulus on both sides. The gates draw next to no
* current at 1 MHz, so the voltage injection alone is accurate there.
vbreakp copy_b2p copy_n2p dc 0 ac 1
vbreakn copy_b2n copy_n2n dc 0 ac 1

.include benches/tune.sp
.control
* Every common-mode coupling between the nodes is an inverting pair, so the
* poles stay real and the nodes latch only once this gain reaches 1.
alter vsp ac = 0
alter vsn ac = 0
ac lin 1 1meg 1meg
* magnitude, not the real part, so that any phase at 1 MHz cannot hide gain
let cm_loop_gain = mag(v(copy_n2p)/v(copy_b2p))
print cm_loop_gain
.endc
.end
