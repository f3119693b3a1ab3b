maeladderfilter trim code chosen at 27 C, held at the corner's temperature
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

* Reads back the corner's temperature, since the search below moves it to 27 C
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

* the default KLU solver breaks .noise
.option sparse

.control
op
let corner_temp = v(temperature)
set corner_temp = $&corner_temp
destroy

* code chosen at 27 C
option temp=27
.include benches/tune_code.sp

* pin alone at the corner's temperature
option temp=$corner_temp
.include benches/tune_pin.sp

op
let rail_v = v(vrail)
let hold_code = $trim_code
print rail_v hold_code

ac dec 40 1meg 2g
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata trim_hold.txt vdiff

ac lin 1 50meg 50meg
let noise_gain = mag(v(outp) - v(outn))
set noise_gain_v = $&noise_gain
noise v(outp,outn) vsp lin 1 50meg 50meg
let inoise_50m_nv = onoise_spectrum/$noise_gain_v*1e9
print inoise_50m_nv
.endc
.end
