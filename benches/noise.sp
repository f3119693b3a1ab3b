maeladderfilter input-referred noise at 50 MHz
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

* the default KLU solver breaks .noise
.option sparse

.include benches/tune.sp
.control
ac lin 1 50meg 50meg
let noise_gain = mag(v(outp) - v(outn))
set noise_gain_v = $&noise_gain
noise v(outp,outn) vsp lin 1 50meg 50meg
setplot noise1
let inoise_50m_nv = onoise_spectrum/$noise_gain_v*1e9
print inoise_50m_nv
.endc
.end
